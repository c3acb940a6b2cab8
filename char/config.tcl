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

    # one input pulse per bench (ns): the rise starts at edge_rise, the fall at edge_fall
    variable edge_rise 1.0
    variable edge_fall 11.0
    variable stop 21.0

    # print step and largest time step (ns); a 5 ps step keeps a 22 ps transition within
    # 0.2 ps of a 0.5 ps run at a ninth of its time
    variable step 0.002
    variable max_step 0.005

    # leakage below this (pW) is written as 0: the tie cells' supply current at op is a few
    # 1e-18 A of either sign, below what the simulator resolves
    variable leakage_floor 1e-4

    # static current is read this long before each edge (ns)
    variable settle 0.05
}
