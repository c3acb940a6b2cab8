# zeox characterisation

We characterise every cell on the netlist that `signoff extract` writes from its layout, the
same netlist that sign-off simulates again. `char/characterise.tcl` writes one ngspice control
script per corner, runs the two corners side by side with one thread each, and writes one
Liberty per corner to build/lib. `views/verilog.tcl` then writes each cell's Verilog from the
typical Liberty. `make views` copies both into lib/ and verilog/ for a commit.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| typ_3p30V_25C | `cornerMOShv.lib mos_tt` | 3.3 V | 25 C |
| slow_3p00V_125C | `cornerMOShv.lib mos_ss` | 3.0 V | 125 C |

The corners are read from signoff/zeox.limits.toml. Every number of the method is in
char/config.tcl.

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
two 2.00/0.50 um devices in series. hv_buf_2's output stage has two fingers on each side and has
2. The reader checks each arc's sense against the function and refuses an arc that the output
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
Each output transition at both corners must stay within 2.0 ns, the last input transition,
so that a cell driving another never reads a table past its end; the characteriser stops with
an error otherwise. hv_aoi21_1 at drive 1 reached 2.01 ns at the slow corner, which is why its
drive is the 0.5 of its series stack.

The input is a straight ramp whose 20 to 80 % part lasts the table's transition, rising at
1 ns and falling at 11 ns. One bench holds the 49 points of an arc as 49 instances, each with
its own input, load and supply, and the simulation runs to 21 ns with a largest time step of
5 ps. On hv_aoi21_1 that step kept a 22 ps transition within 0.2 ps of a run at 0.5 ps, at a
ninth of its time. Delay is measured between the 50 % points. A slow input into a light load
can cross the output's 50 % point before its own, so a delay below zero stands.

An arc without a `when` takes, at each point of each table, the slowest of the side states
that let it through (hv_aoi21_1's B1 has three).

Internal energy per arc and edge is the energy that the arc's supply delivers over the edge's
window, less its static current over the window and, where the output rises, the load's CV².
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

## Verilog

Each module holds the function as an assignment and a `specify` path per arc, with the typical
table's cell_rise and cell_fall at 0.2 ns input transition and 10 fF. On our grids both are
grid points.

## Run time

In the run for issue 10 on this machine (8 cores), characterising hv_inv_1, hv_nand2_1,
hv_aoi21_1, hv_buf_2, the tie cells, the tap and the fill cells at both corners took 125 s,
3560 measurements per corner. Its budget is 5 minutes; `make` prints the time.
