# Characterisation numbers

namespace eval config {
    # table axes: input transition (20 to 80 %, ns), and the load as a share of max_capacitance
    variable transitions {0.02 0.05 0.1 0.2 0.5 1.0 2.0}
    variable load_shares {0.01 0.05 0.1 0.2 0.4 0.7 1.0}

    # max_capacitance per unit of drive (pF); every output transition at both corners must
    # stay within the last input transition, so that no table is read past its end
    variable unit_capacitance 0.1
    variable max_transition 2.0

    # thresholds, as shares of the swing
    variable delay_level 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # the reference point of the Verilog delays and the pin capacitance bench
    variable reference_transition 0.2
    variable reference_load 0.01

    # one input pulse per bench (ns): the rise starts at edge_rise, the fall at edge_fall. The
    # slowest point, hv_inv_4 at slow with a 2 ns input and its largest load, lost 0.22 % of its
    # energy in a window of 7 ns against one of 18 ns, and 1.9 % in one of 6 ns.
    variable edge_rise 1.0
    variable edge_fall 8.0
    variable stop 15.0

    # print step and largest time step (ns); a 5 ps step keeps a 22 ps transition within
    # 0.2 ps of a 0.5 ps run at a ninth of its time
    variable step 0.002
    variable max_step 0.005

    # leakage below this (pW) is written as 0: the tie cells' supply current at op is a few
    # 1e-18 A of either sign, below what the simulator resolves
    variable leakage_floor 1e-4

    # each window starts this long before its edge (ns)
    variable settle 0.05

    # a flop window's static current is the mean over its last static_span (ns)
    variable static_span 0.5
}

# Flip-flop benches (ns). A 20 ps largest step kept clock to Q within 0.1 ps of a 5 ps run
# at a third of its time; edges of the set-up sequences take fast_transition.
namespace eval config {
    variable flop_max_step 0.02

    # clock to Q takes 10 ps steps: at fast, hv_dfrbp_2's Q_N falls in 36.5 ps at 2 fF with 1 ps
    # steps, and read 41.1 ps with 20 ps steps and 37.8 ps with 10 ps
    variable flop_clock_max_step 0.01

    # the clear benches take 5 ps steps: at fast, hv_dfrbp_2's Q_N rises from a 0.2 ns RESET_B in
    # 35.3 ps at 2 fF with 1 ps steps, and read 40.5 ps with 20 ps steps, 37.1 ps with 10 ps and
    # 35.6 ps with 5 ps
    variable flop_clear_max_step 0.005

    variable fast_transition 0.02
    variable reset_release 0.2
    variable flop_start 1.0

    # time an output takes to settle after a clock or reset ramp, at the slow corner with
    # the largest load
    variable flop_settle 6.0

    # a constraint candidate at the reference load: the time its set-up steps are given, and
    # the time the output is given after the last edge
    variable candidate_gap 2.0
    variable candidate_settle 3.0

    # constraint and pulse-width axis (related and constrained transition)
    variable constraint_transitions {0.02 0.2 2.0}

    # a captured value may arrive at most this much later than with a wide margin, and a
    # level must lie within this share of the swing from its rail
    variable pushout 0.10
    variable level_margin 0.10
    variable wide_margin 4.0

    # bracket search: half width, resolution, widenings, and each kind's first seed
    variable search_half 0.032
    variable search_resolution 0.001
    variable search_widenings 8
    variable search_seeds {
        setup_rising 0.0
        hold_rising 0.2
        recovery_rising -0.1
        removal_rising 0.25
        pulse_high 0.5
        pulse_low 0.45
        pulse_reset 0.5
    }

    # a flop's leakage state is held this long (s) before its supply current is read; with CLK
    # high and Q high at typ, node p3 floats, and the current still moved 1.4 % from 1 to 10 ms
    # and 0.01 % from 10 to 100 ms
    variable leakage_hold 1e-2
}

# Leakage check: each state's figure against its simulation, and cell_leakage_power against
# the mean of the states
namespace eval config {
    variable leakage_tolerance 0.03
    variable leakage_mean_tolerance 0.001

    # a state simulated below this (pW) is held to the tolerance times this floor, not times
    # itself; the least state, hv_nand3_1's !A&!B&!C at fast, is 0.0056 pW
    variable leakage_compare_floor 1e-3

    # a state against the model's off-current per um times the widths that are off, as a
    # factor either way, and the states again with gmin at 1e-15 and abstol at 1e-16
    variable leakage_hand_factor 1.4
    variable leakage_gmin_tolerance 0.01
}
