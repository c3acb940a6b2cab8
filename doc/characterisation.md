# zeox characterisation

We characterise every cell on the netlist that `signoff extract` writes from its layout, the
same netlist that sign-off simulates again. `char/characterise.tcl` writes every bench of every
corner first and then runs them on a pool of ngspice sessions in pipe mode, each with one
thread. It writes one Liberty per corner to build/lib. `views/verilog.tcl` then writes each
cell's Verilog from the typical Liberty. `make views` copies both into lib/ and verilog/ for a
commit.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| typ_3p30V_25C | `cornerMOShv.lib mos_tt` | 3.3 V | 25 C |
| slow_3p00V_125C | `cornerMOShv.lib mos_ss` | 3.0 V | 125 C |
| fast_3p60V_m40C | `cornerMOShv.lib mos_ff` | 3.6 V | -40 C |

The typical and slow corners are the specification's, in the locked signoff/zeox.limits.toml.
The fast corner is our own, for hold, and is a third `[[corner]]` of signoff/zeox.toml.
char/corners.tcl reads the corners of signoff/zeox.toml and of the file it includes, so the
characteriser and the leakage check take all three from sign-off's configuration. Every number
of the method is in char/config.tcl.

## Runs

The work is cut into units, and each unit is run whole in one session. These are the units of
one cell at one corner.

| Unit | Benches |
|---|---|
| `arc A Y` | the arc's bench at every side state that lets it through |
| `capacitance` | one bench per input |
| `leakage` | the bench of every state |
| `clock`, `clear`, `input`, `leakage` (flop) | the flop's fixed benches of that kind |
| `constraint setup_rising rise`, `pulse CLK high` and so on (flop) | one constraint or pulse-width table |

A constraint table stays in one unit because each grid point is seeded from its neighbour. Its
unit loads the candidates deck and simulates the clock-to-Q references that the table compares
with, so a table never waits for another.

`session::pool` starts as many sessions as `nproc` gives, or N with `make lib JOBS=N`. Each has a run folder of its own (build/char/lib/session_N) with
char/spiceinit as its .spiceinit, while the decks, the corner's model line and the netlists stay
in the corner's folder (build/char/lib/typ_3p30V_25C and so on). The queue holds the units of
every corner, the costliest first, so the long arcs and the flop's clear benches do not start
last. The cost is a fixed estimate, the instances times the transistors times the time points of
every bench, and for a table eight candidates at each grid point. A measured time would give a
different order on every run.

Results are kept by unit and put together in the units' own order once all have ended, so the
Liberty files are byte for byte the same whatever the number of sessions. tests/pool.test
characterises hv_inv_1, hv_nand2_1 and hv_tielo on one session and on three and compares the
two Liberty files of each corner.

Each deck includes its corner file and netlist by their whole path. ngspice adds the folder of
every deck it sources to `sourcepath` and searches those folders before the deck's own, so a
session that had already run a typical bench read the typical corner file for every later slow
bench. With relative includes the two corners came out swapped.

Every unit prints one line as it ends, for example
`hv_aoi21_1 typ_3p30V_25C arc B1 Y: 3 simulations in 42.7 s (3 of 60 units)`, and the run
ends with "characterisation took N s". A unit that fails stops the run. No unit is handed out
after it, the sessions still busy are ended with SIGTERM, and the error names the unit, as in
`hv_inv_1 typ_3p30V_25C arc A Y: 392 measurements missing, ...` with ngspice's first error
line. The characteriser also takes `-netlists DIR` for the extracted netlists and `-runs DIR`
for the run folders, which the tests use.

## Cell descriptions

Each cell's pins, functions, arcs and leakage states are written once in `cells/NAME.char`, read
by the characteriser in a safe interpreter:

```
input A B
output Y {!(A & B)} 0.5
arc A Y negative_unate
arc B Y negative_unate
leakage 00 01 10 11
```

The output line gives the Liberty function and the drive. The drive is the output's weakest
path to a rail in W/L against hv_inv_1's. hv_nand2_1 pulls down through two 0.80/0.60 um
devices in series and so has 0.5, as does hv_aoi21_1, whose pull-up from A1 or A2 runs through
two 2.00/0.50 um devices in series, and hv_oai21_1, the dual. hv_nand3_1 has three NMOS in
series, a third of the inverter's W/L, and is given 0.33. hv_buf_2's output stage has two fingers
on each side and has 2, as do Q and Q_N of hv_dfrbp_2. The reader checks each arc's sense against the function and refuses an arc that the output
never follows. A leakage state is one bit per input in order, and every state must be listed.
Tie cells have an output with a constant function and one leakage state; tap and fill cells
say `nologic tap` or `nologic fill`.

## Tables

Delay and output transition are 7 by 7 tables in input transition and output load.

| Axis | Points |
|---|---|
| input transition (20 to 80 %) | 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0 ns |
| load | 0.01, 0.05, 0.1, 0.2, 0.4, 0.7 and 1.0 of max_capacitance |

An output's max_capacitance is its drive times 0.1 pF, so the load axis ends exactly there.
Each output transition at every corner must stay within 2.0 ns, the last input transition,
so that a cell driving another never reads a table past its end; the characteriser stops with
an error otherwise. hv_aoi21_1 at drive 1 reached 2.01 ns at the slow corner, which is why its
drive is the 0.5 of its series stack. The fast corner keeps the same axes. Its quickest output,
hv_inv_2's fall at 20 ps and the lightest load, takes 11 ps, and sign-off's arcs check passed
every fast item on these grids, so no table needed more points at the fast end.

The input is a straight ramp whose 20 to 80 % part lasts the table's transition, rising at
1 ns and falling at 8 ns. One bench holds the 49 points of an arc as 49 instances, each with
its own input, load and supply, and the simulation runs to 15 ns with a largest time step of
5 ps. Each edge's window is 7 ns long. The slowest point of the library, hv_inv_4 at slow with
a 2 ns input and its largest load, lost 0.22 % of its energy in such a window against one of
18 ns, 0.02 % in one of 8 ns and 1.9 % in one of 6 ns. Benches of 21 ns, with the fall at
11 ns, made the three corners take 913 s on 8 sessions, past the budget, and benches of 17 ns
took 823 s. On hv_aoi21_1 that step kept a 22 ps transition within 0.2 ps of a run at 0.5 ps, at a
ninth of its time. Delay is measured between the 50 % points. A slow input into a light load
can cross the output's 50 % point before its own, so a delay below zero stands.

An arc without a `when` takes, at each point of each table, the slowest of the side states
that let it through (hv_aoi21_1's B1 has three).

hv_mux2_1's S is the one input whose sense depends on the others. X rises with S when A0 is
low and A1 high, falls with S when A0 is high and A1 low, and stays put in the other two
states. The description says `arc S X non_unate`, the characteriser runs one bench per state
as usual, and the Liberty gets three timing groups for the arc, as the kit's own mux Liberty
has:

| timing_sense | when | Tables |
|---|---|---|
| positive_unate | `!A0&A1` | the bench of that state |
| negative_unate | `A0&!A1` | the bench of that state |
| non_unate | none | at each point, the slower of the two |

A timer that knows the side inputs (by case analysis, or sign-off's arcs check, which sets
them) takes the conditional group that matches. One that does not takes the default, which is
never faster than either state. Note that in the negative state the input's rise gives the
output's fall, so the default's cell_rise can come from one state and its cell_fall from the
other. The internal_power groups follow the same three.

Internal energy per arc and edge is the energy that the arc's supply delivers over the edge's
window, less its static current over the window and, where the output rises, the load's CV².
The static current of a window is the leakage unit's supply current in the state that the
window's edge leaves, at the same corner. The arc's own bench gives no clean reading. At one
point it takes the trapezoidal rule's ringing, 5.8 nA on hv_inv_1 at slow 6 ns after its rising
input, against a leakage of a few pA. A mean near a window's end takes the tail of a slow output
at the largest load, 27 nA on hv_inv_4 at slow 2.6 ns after a 2 ns input had ended, which took
6 % off its rise_power at that point in a trial with 15 ns benches.
Part of the input's gate charge flows through the supply, through the PMOS gate-to-source
capacitance, so it returns to VDD on the input's rise and is drawn again on its fall. One
edge's energy can therefore be below zero (hv_inv_1's fall_power is about -0.02 pJ at 20 ps);
the sum of the two edges is what sign-off compares with its own simulation.

Input capacitance is the charge the input draws over a 0.2 ns ramp, over the swing, with 10 fF
on the output and the other inputs in the first state that lets the input's first arc through.
`capacitance` is the mean of rise and fall.

## Leakage

Leakage is the supply current times VDD, with the inputs held by sources of their own and the
output open, for every state, each a `leakage_power` group with its `when`.
`cell_leakage_power` is the mean of the states. The tie cells' supply current is a few 1e-18 A
of either sign, below what the simulator resolves, so values under 1e-4 pW are written as 0. The
tap and fill cells carry area, `dont_touch` and `dont_use` (fill also `is_filler_cell`), and
their benches in signoff/zeox.toml stand in for logic.

## Flip-flop

hv_dfrbp_1's description adds an `ff` line with its next state, clock and clear, arcs of the
timing types `rising_edge`, `clear` and `preset`, its four constraints, its three pulse widths
and, for each input, the other inputs' values while that input's capacitance is measured. The
reader refuses a flop without a clock, a clear, one of the constraints or one of the pulse
widths, and a constraint on a pin that is no input. A leakage state is one bit per input (D,
CLK, RESET_B) and one for the stored value, and the twelve legal states must all be there.

Every flop bench holds one flop with both outputs loaded. A bench starts in reset, since an
operating point of a latch without reset could land in either state, and releases RESET_B at
0.2 ns. The fixed benches are these.

| Bench | Sequence | Gives |
|---|---|---|
| clock to Q | D high, CLK rises at the grid's transition and captures 1, D falls while CLK is low, CLK rises again and captures 0 | CLK to Q and Q_N, 7 by 7, with the energy of each edge |
| clear | a fast clock edge captures 1, CLK is left high or low, RESET_B falls at the grid's transition | RESET_B to Q (`clear`) and to Q_N (`preset`), the slower of the two clock levels at each point |
| input | one input pulsed up and down at each of the seven transitions, in a state that moves no output | capacitance at 0.2 ns and the input's own energy |
| leakage | every state, each flop on its own supply, reached by a reset or clock sequence and held 10 ms | the twelve `leakage_power` groups |

The leakage hold is long because with CLK and Q high node p3 sits between three PMOS that are
all off, and it drifts from wherever the last edge left it. At typ the supply current of that
state moved 1.4 % between holds of 1 and 10 ms and 0.01 % between 10 and 100 ms. The hold runs
with Gear integration, because trapezoidal steps of microseconds ring in the capacitor currents
by about a nanoampere. tests/flop.test leakage-settling holds the state for 10 and 100 ms and
expects the two figures within 1 %.

D's capacitance is measured with CLK low. The input transmission gate is then open, and D
drives the master's node too, which makes it about eleven times the figure with CLK high. CLK
is pulsed with D and Q at 0, and RESET_B with D, CLK and Q at 0. Each input's internal power
carries a `when` for that state. CLK is also pulsed with D and Q at 1 (the description's
`energy CLK {D 1 RESET_B 1} 1`), after a fast clock pulse has stored the 1, and gets a second
group with the `when` of that state. Neither pulse moves an output.

The energy of a clock or reset edge is shared equally between Q and Q_N, less the CV² of the
output that rises. Both outputs switch in every such event, and a timer adds the internal
power of both, so the two halves give the measured energy once. Each half is still indexed by
its own output's load.

A flop window's static current is the supply's mean over the window's last 0.5 ns, where
nothing switches, since the first window of a bench starts soon after RESET_B is released.
With the flop benches' 20 ps steps a reading at one point caught 3.1 uA of ringing at fast just
before D fell, which put 70 fJ on D's energy and failed sign-off's energy item of D by a factor
of 1.50. The clock-to-Q benches run with 10 ps steps, because at fast Q and Q_N switch in
under 40 ps at the lightest loads, and 20 ps steps read hv_dfrbp_2's Q_N fall 4.6 ps long
(41.1 against 36.5 ps with 1 ps steps at 2 fF). The clear benches run with 5 ps steps, since
Q_N rises from RESET_B about as fast. At fast, hv_dfrbp_2's Q_N rose from a 0.2 ns RESET_B into
2 fF in 35.3 ps with 1 ps steps, 35.6 ps with 5 ps, 37.1 ps with 10 ps and 40.5 ps with 20 ps,
in runs of its clear bench at both clock levels on the extraction of c050089.
tests/flop_resimulation.test runs the clear benches of both flops at 0.2 ns and the lightest
load again with 1 ps steps at every corner, and holds each delay and transition of the Liberty
to within 5 % or 2 ps of them.

### Power against ngspice

Sign-off compares each pin's rise plus fall energy with its own simulation, but its Q and Q_N
items passed with the whole edge energy on both outputs and with half on each, so they cannot
tell the two apart. char/flop_power.tcl (`make flop-power`) therefore compares OpenSTA's power
of one flop with ngspice. The netlist holds one hv_dfrbp_1 or hv_dfrbp_2 clocked at 10 MHz with
0.2 ns edges, D toggling once a cycle in the middle of the clock's low phase and 10 fF on Q and
on Q_N. OpenSTA's internal and switching power times the period is set against the charge that
VDD delivers over four cycles of an ngspice run of the extraction, less the mean current of a
quiet hold after them. The two must agree within 15 % at typ. Both count the flop's internal
energy and the CV² of the output that rises, and neither counts the inputs' own charge, which
OpenSTA gives no switching power and ngspice draws from the ideal sources.

OpenSTA weights each input group by the probability of its `when`, with the signals taken as
independent, so the two CLK groups count half of each clock pulse's energy. In the run every
clock fall costs its energy and every rise captures, which the output tables carry.
tests/flop_power.test checks both flops on the built typical Liberty, and a copy with the
output tables doubled back to the whole edge energy must fail.

### Constraints

Setup, hold, recovery and removal are 3 by 3 tables in the related (CLK) and the constrained
transition, each at 0.02, 0.2 and 2.0 ns. The pulse widths are 1-D tables in the pin's own
transition. Each value is the least time, at the 50 % points, at which the flop passes its
own test, with 10 fF on both outputs.

| Constraint | Edge | The flop passes when |
|---|---|---|
| setup | D rises or falls before CLK | the new value is captured, with clock to Q at most 10 % longer than with a 4 ns margin |
| hold | D rises or falls after CLK | the old value is captured, with clock to Q at most 10 % longer than with a 4 ns margin |
| recovery | RESET_B rises before CLK | 1 is captured, with clock to Q at most 10 % longer than with a 4 ns margin |
| removal | RESET_B rises after CLK | Q stays within 10 % of VSS through the clock edge |
| CLK high and low pulse | a pulse of CLK, then capture | 1 is captured at the rising edge, with clock to Q at most 10 % longer than with a 4 ns margin |
| RESET_B low pulse | a pulse of RESET_B with 1 stored | Q reaches 10 % of VSS and stays there, with CLK high and with CLK low |

Every test also needs the output settled at its rail 3 ns after the last edge.

A set-up sequence starts from reset, or with 1 captured by a fast clock pulse from 1 to 3 ns.
For setup of D falling, every candidate's capture edge stands where its reference's does,
5.03 ns after that pulse with 0.02 ns edges, and only D moves. A capture soon after the pulse is
quicker at slow than the reference, and the push-out rule would then pass a shorter setup than
a running clock allows. tests/flop_resimulation.test searches the setup of D falling at 0.02 ns
again at every corner, with a square-wave clock that is low as long before its edge, and holds
the Liberty to within 5 % or 2 ps of it.

Every grid point is searched on its own (char/search.tcl). The first bracket is the seed plus
and minus 32 ps, and both of its ends are simulated first. A bracket whose two ends pass moves
down, and one whose ends both fail moves up, twice as wide each time, up to eight times.
Bisection then narrows it to 1 ps, and the passing end is the table's value. The search stops
with an error naming the constraint and grid point when no bracket holds the limit. The seed of
the first point of a table is written in char/config.tcl. A later point takes the point before
it in its row plus the step the row above took there, or its one neighbour in the first row or
column.

The candidates all run on one deck, sourced once per table, whose sources take each
candidate's waveforms through `alter`. ngspice reads each sourced deck a little more slowly
than the last, and the searches run about 700 simulations per corner. In a trial on this
machine while the searches were written, the 200th of 200 candidates that each sourced their
own deck took twice as long as the first, while 200 candidates on one deck through `alter`
took 0.13 s each throughout.

## Leakage check

`make leakage` runs char/leakage_check.tcl, which simulates every `leakage_power` group of the
three built Liberty files again on sign-off's extraction, in one ngspice session per corner with
one thread, the corners side by side, in build/leakage. The state of each group is read from its
`when`, not from the description, so a swapped condition puts a figure against the wrong state.
Combinational cells and ties are held at an operating point as in characterisation. A flop
state is reached by a sequence of the check's own and then held 10 ms with CLK steady. A stored
0 comes from the reset alone, with CLK and D at their final levels throughout, so no clock edge
is taken. A stored 1 is clocked in after RESET_B is released, CLK returns to its level, and D
then moves. The characteriser clocks in every state, so the two sequences differ wherever a
state allows it, and the check also requires Q to sit within 10 % of its stored rail.

| Cells | Rule |
|---|---|
| with inputs | every figure above zero and within 3 % of its simulation, or of 1e-3 pW where the simulation is below that |
| ties (no input) | Liberty figure 0, and the simulated figure's magnitude below the floor of 1e-4 pW |
| tap and fill | no `leakage_power` group, and `cell_leakage_power` 0 |

For every cell with logic, the states must be those of its description, each exactly once, and
`cell_leakage_power` must be their mean within 0.1 %. A missing Liberty, a `when` that names no
pin of the cell or leaves one out, a group that holds anything but `value` and `when`, a value
that is no number and a run that gives no current stop the check with an error. It prints the
worst ratio with its cell, corner and state, and each failure with the cell, corner, `when`, both
figures and their ratio.

At -40 C the states whose leakage runs through off NMOS come down to a few fA, while those
through off PMOS rise (hv_inv_1 with A high gives 3.92 pW at fast against 0.625 pW at typ).
The least state of the library is hv_nand3_1's `!A&!B&!C` at fast, 0.0056 pW, or 1.6 fA. A state
still has its own 3 % down to a simulated 1e-3 pW. Below that it may differ from its
simulation by 3 % of 1e-3 pW, 3e-5 pW, whatever its size, because a ratio there would judge
digits that the solver does not settle. tests/leakage_check.test has cases 2.9e-5 and
3.1e-5 pW either side of a state simulated at 0.0009 pW, and 3.1 % either side of one at
0.0011 pW.

Every operating point must converge by ngspice's own steps. Once source stepping fails,
ngspice finds the point by a transient run and reports success, and with abstol at 1e-16 and
the Sparse solver that gave hv_nand3_1's states 47 pA for 1.6 fA at fast. The characteriser and the check therefore
stop on "source stepping failed" in a log.

The check reads build/lib as it stands, and `make leakage` has no rule that remakes it. The two
faults of signoff/zeox.toml damage the built typical Liberty in sign-off's copy, each by a script
in tests/faults/, so each fault costs one leakage run. dfrbp_reset_leakage_halved halves
hv_dfrbp_1's state `!D&!CLK&!RESET_B&!Q`, and leakage_when_swapped swaps hv_inv_1's `!A` and
`A`, which differ about tenfold.

On the build of issue 16, a run of `make leakage` simulated 60 states in 3 s, against a budget
of 2 minutes, and CI prints the time as "make leakage took N s". The worst ratio was 1.0058, at
hv_dfrbp_1's `D&!CLK&!RESET_B&!Q` at typ. Every combinational state agreed exactly, since its
bench is the characteriser's, and the flop's twelve states agreed within 0.6 % at typ and
0.001 % at slow through the other sequence.

### Hand check and gmin

tests/leakage_hand.test sweeps one sg13_hv_nmos at 0.80/0.60 um and one sg13_hv_pmos at
2.00/0.50 um at the typical corner, with VGS = 0 and the drain to the far rail. Their
off-currents, 2.377e-14 A and 9.467e-14 A per um, times the widths that are off and hold the
whole supply, predict three states.

| State | Devices off | Predicted (pW) | Liberty (pW) |
|---|---|---|---|
| hv_inv_1 `!A` | one NMOS, 0.80 um | 0.06275 | 0.06275 |
| hv_inv_1 `A` | one PMOS, 2.00 um | 0.6248 | 0.6249 |
| hv_nand2_1 `A&B` | two PMOS in parallel, 4.00 um | 1.250 | 1.248 |

The test allows 1.4 times either way, and with the inverter's states swapped both fall about
tenfold outside. hv_nand2_1's `!A&!B` has its two NMOS off in series, so neither holds the whole
supply. The stack effect puts it 2.76 times below one NMOS (0.02274 against 0.06275 pW), which
the test shows without a prediction. The device cards carry `pre_layout=0`, as sign-off's
extraction writes them. At the model's default of 1 the PMOS leaks 2.2 times more, which is why
the architecture's schematic-level figures of 0.019 and 0.42 pA per state do not match the
extracted cells' PMOS state.

The same test runs hv_nand2_1's four states again with `gmin=1e-15` and `abstol=1e-16`. Every
state agreed with the default run in its sixth digit, and the limit is 1 %. A probe with gmin at
1e-6 moved nothing either, so the PSP devices appear to take no gmin across their junctions.
The test gmin-options-read shows that an option line of the deck reaches the solver, since
reltol and vntol at 0.5 move the `A&B` state by more than 1 %.

At fast, gmin-fast runs hv_nand3_1's eight states again with `gmin=1e-15`, and on their own
with `abstol=1e-15` and `abstol=1e-16`. Every run agreed with the default in its sixth digit,
down to the 0.0056 pW state, so the figures near the 1e-3 pW bound are settled. With ngspice's Sparse
solver, which the runs used before KLU, abstol at 1e-16 left no operating point that converged
at fast, and gmin-fast-no-convergence shows on that case that the check then stops.

## Verilog

Each module holds the function as an assignment and a `specify` path per arc, with the typical
table's cell_rise and cell_fall at 0.2 ns input transition and 10 fF. On our grids both are
grid points. Where an arc has conditional groups, as the mux's S has, the path takes the
default group. The flip-flop's model keeps its state in an `always` block built from the `ff`
group, and its `$setuphold`, `$recrem` and `$width` limits are the typical tables' values at
0.2 ns on both axes. Icarus ignores timing checks, so tests/verilog_flop.test compares each
limit with the Liberty instead.

A reset that is low from time zero has no edge, so the edge-triggered block alone would leave
the state at x in a zero-delay run of a block that starts in reset. The model therefore also
waits on the level of the clear and holds the state at 0 while it is asserted.
tests/verilog_flop.test reset-from-start runs that case in Icarus with and without
`-gspecify`, with RESET_B on a register declared 0 and on a constant.

## Run time

A full `make lib` of the seventeen cells at the three corners, 204 units with 10988
measurements of the fixed benches per corner, took 366 s with 8 sessions (`nproc` 8) in the CI
run of commit 711e3a6 on a clean clone, against the budget of 15 minutes. CI prints "make lib
took N s with nproc M" after the characteriser's own "characterisation took N s".

| Cells | Corners | Arc benches | Run | Sessions | Time |
|---|---|---|---|---|---|
| 14 | 2 | 21 ns, Sparse | dfa8f12, idle machine | 8 (`nproc`, the default) | 159 s |
| 14 | 2 | 21 ns, Sparse | dfa8f12, idle machine | 2 (`JOBS=2`) | 608 s |
| 14 | 2 | 21 ns, Sparse | CI of 37aa827 | 8 | 429 s |
| 17 | 2 | 21 ns, Sparse | CI of 9037df1 | 8 | 588 s |
| 17 | 3 | 21 ns, Sparse | while the fast corner was added, machine otherwise idle | 8 | 913 s |
| 17 | 3 | 17 ns, KLU | the same | 8 | 823 s |
| 17 | 3 | 15 ns, KLU | the same, the benches of 1d5667a | 8 | 756 s |
| 17 | 3 | 15 ns, KLU | CI of 1d5667a | 8 | 720 s |
| 17 | 3 | 15 ns, KLU, clear benches at 5 ps | CI of 711e3a6 | 8 | 366 s |
| 17 | 3 | 15 ns, KLU | the benches of c050089, after that CI run on the same machine | 8 | 493 s |

At the default the longest units set the time. The mux's three arcs, two benches of 49
instances of twelve devices each, took about 110 to 160 s apiece at each corner in the runs of
1d5667a, and start first with the flops' clear units. A clear bench at 5 ps takes about three
times as long as at 20 ps (0.79 against 0.27 s for hv_dfrbp_1's at fast, 0.2 ns and 1 fF, run
one after the other in one session), so each flop's clear unit takes about 90 s at each corner
instead of 30 s, and the flops' constraint tables fill the other sessions meanwhile.

The pace of the machine moves between runs, by more than that change. The flop's units, whose
benches did not change, took 15 % more processor time in the 823 s run than in the run before
it, and the characteriser of c050089, with the clear benches at 20 ps, took 493 s just after
the CI run of 711e3a6, where hv_inv_1's arc unit at typ took 7.0 s against 3.7 s. A `make lib`
of 711e3a6 on this machine used 47 minutes of processor time over its 8 sessions, so a 2-core
machine at that pace would take about 24 minutes, and about 50 at the pace of 1d5667a's CI run.
The budget of 15 minutes is therefore stated for this machine's 8 cores.
