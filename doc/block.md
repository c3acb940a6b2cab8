# The demonstrator block

The block is a 16-bit counter for the always-on domain, synthesised onto zeox by Yosys and
placed and routed by OpenROAD-flow-scripts on our own site `zeox_hv`. It shows that the cells
route in a real block, and sign-off's `routed` check runs DRC and LVS on its GDS. `make block`
builds it into build/block, and `make` runs it.

## Operation

`aon_counter` (block/rtl/aon_counter.v) counts up by one on each rising clock edge while
`enable` is high and wraps from 16'hffff to 0. `clear` sets the count to zero at the next edge
and wins over `enable`. The domain's power-on reset `rst_n` clears every flip-flop at once
through its RESET_B. `terminal` is high while the count is 16'hffff and `enable` is high, so it
marks the clock edge at which the count wraps.

| Port | Direction | Meaning |
|---|---|---|
| clk | input | counter clock |
| rst_n | input | asynchronous power-on reset, active low, to every flop's RESET_B |
| clear | input | synchronous reset to zero |
| enable | input | counts by one on each clock while high |
| count[15:0] | output | the count |
| terminal | output | high while count is 16'hffff and enable is high |

The top, `aon_counter_top`, holds the counter and `aon_cells` (block/rtl/aon_cells.v), a
structural module with one of each combinational cell, both ties and an hv_dfrbp_2. Sign-off's
routed check needs every row cell in the block, and synthesis picks neither tie nor the larger
flop for a counter. The ties drive the inputs of the other hand-placed cells, which drive each
other in a chain that ends at the flop's D. The flop's CLK is on hv_tielo, so it never clocks,
and its RESET_B is on `rst_n`, so that every held state of the standby report defines it (S17
in the design review). The outputs of these cells reach no port, so the flow's
`eliminate_dead_logic` at floorplan and the buffer removal at global placement would delete
them, and a Yosys `keep` does not reach the database. block/keep_cells.tcl, run from the flow's
`PRE_FLOORPLAN_TCL` hook, therefore connects their supplies and sets `set_dont_touch` on them.
The supplies come first because `global_connect` skips dont_touch instances.

A dont_touch load stops the resizer from buffering the net it sits on, and global placement
stopped with RSZ-3006 on `rst_n` while the flop kept it. block/release_cells.tcl, run from
`POST_FLOORPLAN_TCL`, therefore takes dont_touch off the flop again once `eliminate_dead_logic`
has run. No later step deletes a cell that is not a buffer, and tests/block.test finds all
thirteen hand-placed cells in the routed netlist.

## The flow

block/flow.tcl runs the flow's stages one by one and times each. Before anything runs, it
refuses a platform that names a cell with no LEF in build/lef, listing each such cell with the
variable or option that names it. It then assembles build/platform/zeox from our own
block/platform (config.mk, make_tracks.tcl, tapcell.tcl, pdn.tcl, constraint.sdc), a run-time
copy of the kit platform's setRC.tcl, which the flow's detailed placement reads from the
platform folder itself, and one CDL file of our cells. Everything else of the kit's
ihp-sg13g2 platform (tech LEF, RC rules, layer map, KLayout tech, FastRoute settings) is read
in place under $FLOW_HOME. When a stage fails, the script prints the end of that stage's newest
log.

| Choice | Setting | Reason |
|---|---|---|
| site | `zeox_hv`, 0.48 by 5.04 um | the row template of doc/template.md |
| LEF | kit tech LEF, then lef/zeox_hv_site.lef, then the cells' built LEF | the site must exist before the cells that stand on it |
| Liberty | the built typical Liberty | synthesis, placement and the clock tree |
| GDS | our built cells only | the merge needs no kit cell |
| synthesis | `dfflibmap`, `abc` and `hilomap` on hv_tiehi L_HI and hv_tielo L_LO, hv_buf_2 as buffer and abc driver | no latch or clock-gate map, as the library has neither |
| do not use | hv_tap, hv_fill_1, hv_fill_2 | physical cells |
| abc delay target | the SDC's period times 1000 | abc takes ps and our SDC gives ns |
| tracks | Metal1 at 0.42 um from the row's base, Metal2 at 0.24 + 0.48 k um | the cells' pins sit on that grid |
| taps | `tapcell -distance 18 -tapcell_master hv_tap -endcap_master hv_tap` | tapcell staggers its taps, placing them two distances apart within a row; without `-endcap_master` no tap sits at a row's start |
| power | Metal1 follow-pins 0.44 um wide on the rails, TopMetal1 and TopMetal2 straps 2.2 um wide every 30.24 um | six rows between straps |
| routing | Metal2 to Metal5 | nothing routes on Metal1 between our pins |
| fill | hv_fill_2 and hv_fill_1 | keep the bands whole |
| clock tree and repair | hv_buf_2 | the library's only buffer |
| utilisation | 40 % of the core at floorplan, placement density 0.60 | room for the clock tree and repair |

constraint.sdc sets a 20 ns clock (50 MHz), input and output delays of 20 % of the period, and
the slow Liberty's hv_buf_2 as the driver of every input. The flow reads only the typical
Liberty, so there the typical hv_buf_2 stands in.

After the flow, `make block` writes build/block/cells.txt (the cells of the routed netlist and
the taps and fill of the final DEF, block/cell_list.tcl), build/block/taps.txt (the tap spacing
of every row, block/tap_spacing.tcl), build/block/timing.txt (OpenSTA at every corner,
block/sta.tcl), build/block/power.txt (OpenSTA's power at typ, block/power.tcl) and a picture,
build/block/aon_counter.png, drawn by KLayout with the kit's layer colours (block/picture.py).
The picture and the routed results are not committed. To look at the block, run `make block`
and open the PNG, or open build/block/6_final.gds in KLayout.

## Results

The figures below come from `make block` in the CI run of commit 9037df1 on a clean clone on
this machine (8 cores, four for the flow), the first commit with all seventeen cells of the
specification.

### Cells

| Cell | Instances | Added by aon_cells |
|---|---|---|
| hv_dfrbp_1 | 16 | |
| hv_dfrbp_2 | 1 | 1 |
| hv_buf_2 | 27 | 1 |
| hv_nand2_1 | 24 | 1 |
| hv_inv_1 | 21 | 1 |
| hv_nor2_1 | 19 | 1 |
| hv_aoi21_1 | 15 | 1 |
| hv_nand3_1 | 12 | 1 |
| hv_oai21_1 | 8 | 1 |
| hv_mux2_1 | 3 | 1 |
| hv_inv_2 | 1 | 1 |
| hv_inv_4 | 1 | 1 |
| hv_tiehi | 1 | 1 |
| hv_tielo | 1 | 1 |
| hv_tap | 81 | |
| hv_fill_2 | 623 | |
| hv_fill_1 | 66 | |

With hv_nand3_1 and hv_oai21_1 to choose from, synthesis takes 11 and 7 of them in the carry
chain, where the fourteen cells of 7a5d989 gave 36 hv_nand2_1, 33 hv_nor2_1 and 7 hv_mux2_1.
The block has 150 logic instances against 161 then. Synthesis never picks the larger inverters
or hv_dfrbp_2, so they stand in the block through aon_cells alone.

### Floorplan and routing

| Figure | Value |
|---|---|
| die | 110.86 by 110.86 um |
| core | 7731.8 um2, 17 rows of 188 sites |
| cell area, taps included, fill not | 4558 um2, 59 % of the core |
| taps | 81; the widest gap is 34.56 um, within 36 um |
| wirelength | 3556 um after detailed routing, 2100 um on Metal2 and 1455 um on Metal3 |
| detailed routing violations | 0, from 12 after the first round |
| antenna violations | 0 |
| worst IR drop | 0.11 mV, on VSS |

### Timing and power

block/sta.tcl times the routed block at the three corners of signoff/zeox.toml, and every setup
and hold check meets at each. The figures are those of `make block` in the CI run of commit
711e3a6, whose slacks and power match those of 1d5667a to the last digit. A local run of the
same commit routed 3556 um of wire, 2100 um on Metal2, as 9037df1 did, so the figures above
still hold. There `make block` took 37 s.

| Corner | Setup slack | Hold slack |
|---|---|---|
| typ_3p30V_25C | 10.020 ns | 1.091 ns |
| slow_3p00V_125C | 8.911 ns | 1.721 ns |
| fast_3p60V_m40C | 10.613 ns | 0.758 ns |

The worst setup path at 20 ns runs from `enable` through the carry chain to `terminal`, an
input to an output. At shorter periods the count's own path from flop to flop limits the
block, and the slow corner meets the SDC's constraints up to 157.0 MHz (6.37 ns), found by
bisection on the period to 0.01 ns and rounded up to it. Every corner reads the same SPEF,
since the kit's extraction rules hold one corner, so the slow corner's wires are at nominal RC
and the fast corner's too.

The worst hold path at fast runs from bit 12 of the count through an hv_nor2_1 and an
hv_mux2_1 back to its own D.

| Pin | Cell | Edge | Load (fF) | Slew (ns) | Delay (ns) | Arrival (ns) |
|---|---|---|---|---|---|---|
| count[12] CLK | hv_dfrbp_1 | rise | | 0.129 | | 0.327 |
| count[12] Q | hv_dfrbp_1 | fall | 32 | 0.211 | 0.583 | 0.909 |
| _162_ Y | hv_nor2_1 | rise | 8 | 0.102 | 0.125 | 1.035 |
| _167_ X | hv_mux2_1 | rise | 17 | 0.091 | 0.198 | 1.234 |
| count[12] D | hv_dfrbp_1 | rise | | 0.091 | 0.001 | 1.235 |

The hold time at fast is 0.151 ns, so the required time is 0.478 ns and the slack 0.758 ns.
No hold check fails at any corner, so the flow inserts no hold buffer. The flow reads only the
typical Liberty, and if a check failed at fast, sta.tcl would fail `make block` and the repair
would have to be a cell of the library. tests/hold.test reads this path's clock to Q from the
fast Liberty by hand at the report's slew (0.129 ns) and load (32 fF). The table gives 0.584
ns for Q falling against the report's 0.583 ns, and 0.666 ns for Q rising, which would miss
the 5 % of the test. The same test plants a hold uncertainty 0.1 ns past the fast worst slack
in a copy of the SDC and expects sta.tcl to fail, naming the path's end.

block/power.tcl gives the block's power at typ in a session of its own, because OpenSTA takes
part of each flop's state-dependent leakage from the slow Liberty when both are read (a known
issue, "Power inconsistent over corners", OpenSTA issue 62 on GitHub). At 50 MHz, with every
input but the clock toggling 0.1 times per period, the block draws 0.2816 mW: 0.1906 mW
internal, 0.0910 mW switching and 99.1 pW of leakage. On 9037df1 the same block gave 0.2900 mW
(0.1990 mW internal), with the whole energy of each clock edge on both Q and Q_N of every flop.
The flops toggle rarely in a counter, and most of their internal power comes from CLK, whose
pulse OpenSTA now counts in two states instead of one, so halving the output energy lowers the
total only a little. tests/flop_power.test compares OpenSTA's power of one flop with ngspice
(doc/characterisation.md, "Power against ngspice").

### DRC and LVS

| Check | Result |
|---|---|
| sign-off's routed check, DRC in the kit's KLayout deck | no violation |
| sign-off's routed check, LVS | 1052 devices match |
| `make lvs-block`, our deck in four terminals against the CDL of `write_cdl`, taps and fill included | MATCH, 1051 devices on each side after combining |

### Run time

| Stage | Time (s) |
|---|---|
| synthesis | 5.2 |
| floorplan | 8.8 |
| placement | 10.5 |
| clock tree | 4.7 |
| routing | 26.5 |
| finish | 12.7 |

The whole flow took 68 s (`make block` 70 s), against a budget of 10 minutes, and .ci/run prints the time of
`make block`.

## Standby leakage

The always-on domain spends nearly all of its life with the clock stopped, so what a user pays
is the current the counter draws in the states it can hold. `make standby` (block/standby.tcl)
sums that current from the cells' Liberty leakage states, one held state at a time, and writes
build/block/standby.txt.

An Icarus testbench, written for the routed netlist by block/standby_bench.tcl, runs
build/block/6_final.v with the cells' Verilog models (no path delays) into each held state and
prints every pin of every instance, once with CLK held low and once with CLK held high. The
counter is held in reset first, then released and counted up once through all the other holds
in rising order of count, so every count is reached by clocking and the last, 16'hffff, by the
65,535th clock. The rising edge before a CLK-high hold is taken with enable low, so that a hold
with enable high keeps its count. Each instance then takes the one `leakage_power` group of its
cell whose `when` its pins satisfy, read with views/liberty_reader.tcl and evaluated with the
cell descriptions' own evaluator, and the report sums the instances. An x or z on any pin, a
`when` that no group or two groups satisfy, a count other than the hold's and a line of the
bench's output that cannot be read each stop the report with the instance named. A flop that
nothing resets therefore stops it, rather than leaving a state out (S17 in the design review).

| Hold | rst_n | Count | enable |
|---|---|---|---|
| reset | 0 | 16'h0000 | 0 |
| zero | 1 | 16'h0000 | 0 |
| ones | 1 | 16'hffff | 0 |
| alternating_aaaa, alternating_5555 | 1 | 16'haaaa, 16'h5555 | 0 |
| drawn_01 to drawn_64 | 1 | 64 distinct counts drawn with the seed 7919 | 1 for the first eight, else 0 |

clear is low in every hold. In the CI run of commit 9037df1 on this machine, the report took 7 s
and the comparison with ngspice 9 s.

### Results

The figures come from `make standby` in the CI run of commit 9037df1, on the block of the same
commit with all seventeen cells.

| Hold | CLK | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) |
|---|---|---|---|
| reset | low | 96.3 | 17626 |
| reset | high | 101.5 | 17659 |
| zero | low | 95.9 | 17572 |
| zero | high | 100.8 | 17565 |
| ones | low | 118.7 | 21058 |
| ones | high | 111.4 | 19564 |
| alternating_aaaa | low | 103.4 | 18064 |
| alternating_aaaa | high | 102.2 | 17313 |
| alternating_5555 | low | 103.1 | 18024 |
| alternating_5555 | high | 101.8 | 17273 |
| drawn, least | low | 99.6 | 17622 |
| drawn, median | low | 104.3 | 18435 |
| drawn, greatest | low | 113.2 | 20491 |
| drawn, least | high | 100.6 | 17089 |
| drawn, median | high | 103.2 | 17729 |
| drawn, greatest | high | 108.5 | 19367 |

The worst held state is `ones` with CLK low at both corners, 118.7 pW at typ and 21.06 nW at
slow. In it the sixteen counter flip-flops draw the most (40.1 pW at typ), then the 27 hv_buf_2
(23.9 pW) and the 24 hv_nand2_1 (16.7 pW). The held states span 95.9 to 118.7 pW at typ, which
is 24 % from the least to the worst. The hand-placed hv_dfrbp_2 takes `!D&!CLK&!RESET_B&!Q` in
reset (2.67 pW at typ) and `!D&!CLK&RESET_B&!Q` in every other hold (2.72 pW), so rst_n defines
it throughout. OpenSTA's leakage of the typical Liberty alone, 99.1 pW from the signal
probabilities that it assumes, lies inside that span. The cells of 7a5d989 gave 100.1 to
124.5 pW. Synthesis now needs fewer cells, and the hand-placed cells add the flop.

### The NWell junction

Magic extracts no well junction, so the cells' sum leaves out the leakage of the NWell to the
substrate, and the report adds it as a line of its own at each corner. block/nwell.py flattens
and merges the NWell (31/0) of the routed GDS, so that abutting cells count a shared edge once.
The routed block of 9037df1 has 9 NWell strips, one for each pair of rows or for the last row,
4661.80 um2 with a perimeter of 1727.64 um in all. One instance of the kit's `ddnwpsub`, the well-to-substrate junction of its
isolation box (diodes.lib, through cornerDIO.lib), takes that area and perimeter with the NWell
at the corner's VDD and the substrate at 0 V (block/well_junction.tcl). We chose it because it
is the kit's only diode between an n-well and the p-substrate and is fitted in reverse bias far
beyond 3.3 V, whereas `dantenna` models a shallow N+ diffusion. The line is an estimate. The
model's bottom term was fitted on an isolation box, and its two capacitance-only diodes pass a
fixed 1.2 fA at 25 C and 1.3 pA at 125 C through their soft breakdown, whatever the size. The
bench sets gmin to 1e-24 S, because at the default of 1e-12 S every diode of the model would
pass 3.3 pA.

| Corner | Junction current | Power | Cells' worst held state |
|---|---|---|---|
| typ_3p30V_25C | 4.16e-14 A | 0.137 pW | 118.7 pW |
| slow_3p00V_125C | 9.06e-9 A | 27178 pW | 21058 pW |

Note that at 125 C the junction estimate is larger than the cells' sum. A user who budgets the
domain's standby current at the hot corner must add both, about 48 nW for this block.

### The reset state in ngspice

A whole-block figure alone cannot show that every instance took its right state, because one
instance moving to another of its states changes the total by at most 1.2 pW, about 1.2 %
(S15). block/standby_spice.tcl therefore builds one ngspice deck of the routed netlist from the
cells' extracted netlists (build/extracted), with the block's inputs at their reset levels, at
typ and once for each clock level. Every instance has a VDD source of its own, so the operating
point gives each instance's current. Each instance must agree with the report's figure for it
within 3 %, as must the total.

The Liberty measures a cell with its output open, while in the block an output also feeds the
inputs it drives. A high output passes that current from its own cell's supply, and a low one
passes what it takes in to VSS. Each output therefore reaches its net through a source of 0 V,
and the current that a high output delivers (an output between 10 % and 90 % of VDD stops the
run) is taken off its cell's supply before the comparison. Without this step an hv_nand3_1 in
`!A&!B&!C` came out 3.4 % above its Liberty figure in the block of 9037df1. The flip-flops'
open input gates draw the most, about 0.05 pW at each D held high, more than twice the whole
leakage of that hv_nand3_1. In reset nearly every D is low, so the correction is small there. A tie cell's figure is 0 in the Liberty, and an instance that the report
gives 0 must stay below 3 % of the least figure of the others, the smallest current that the
comparison resolves (6.8e-4 pW here).

| CLK | Report (pW) | ngspice (pW) | Ratio | Worst instance | Delivered by high outputs (pW) |
|---|---|---|---|---|---|
| low | 96.272 | 96.276 | 1.0000 | `_149_` (hv_nand2_1, `!A&!B`), 0.9955 | 0.002 |
| high | 101.493 | 101.529 | 0.9996 | `_123_` (hv_nand2_1, `!A&!B`), 0.9964 | 0.002 |

These come from the same run on 9037df1. tests/standby.test checks the correction by a second
simulation: an hv_nand3_1 with every input low that drives the D of four flops in reset gives
0.018963 pW after the correction against 0.018956 pW with its output open, and 0.219 pW
without it.

## The kit's cells as context

The kit's `sg13g2_stdcell` cells are 1.2 V cells built from thin-oxide devices (`sg13_lv_nmos`
and `sg13_lv_pmos`) on 3.78 um rows. Their gate oxide is not rated for 3.3 V, so they cannot
serve the always-on domain at all, and their figures only show what the same logic costs on the
core supply. They are context, never a mark to pass, and nothing gates on them.

`make context` maps `aon_counter` (block/rtl/aon_counter.v, without the hand-placed aon_cells)
onto the kit's typical Liberty and onto ours with one Yosys script, block/context_synth.tcl,
and writes build/block/context.txt. The script follows the flow's synthesis: `synth -flatten`,
`dfflibmap`, `abc` and `hilomap` on each library's tie cells, with the `DONT_USE_CELLS` of each
platform. abc runs its default script rather than the flow's speed script, so no buffers are
added for drive and the counts differ from those of the routed block. block/context.tcl counts
the instances of each mapped netlist and sums their area and their Liberty leakage, taking each
cell's leakage as the mean of its `leakage_power` states. It refuses a total area that differs
from Yosys's own `stat -liberty` by more than 1e-5 um2.

| Library | Devices | Supply (V) | Cells | Cell area (um2) | Leakage (pW) |
|---|---|---|---|---|---|
| sg13g2_stdcell_typ_1p20V_25C | thin oxide | 1.2 | 65 | 1242.9 | 13552.1 |
| zeox_hv_typ_3p30V_25C | thick oxide | 3.3 | 84 | 2554.7 | 61.8 |

The figures come from `make context` on commit 9037df1 with Yosys 0.69+post (git sha1 v0.69),
at the typical corner and 25 C, each library at its own supply. Our counter takes 2.1 times the
kit's cell area and leaks about a two-hundredth as much. On the fourteen cells of 5e5f932 it
took 99 cells and 2641.8 um2, and hv_nand3_1 and hv_oai21_1 save the difference. The sixteen flip-flops are more than half of both: 1470.9 um2 and
36.5 pW of hv_dfrbp_1 against 783.8 um2 and 8168.3 pW of the kit's sg13g2_dfrbpq_1. These are the
cells' Liberty figures alone, without taps, fill, the hand-placed cells, the clock tree or the
well junction, so they lie below the routed block's standby figures.

## Tests

tests/block.test lists the routed cells against every row cell of the library and fails when
one is missing, runs the tap spacing on DEF cases at 36.00 um (passes) and 36.48 um (fails),
without an end tap and garbled, and runs the routed netlist in Icarus Verilog with our cells'
models and their path delays at the SDC's period. That bench checks reset, clear, enable, the
wrap and `terminal` against the RTL at every falling edge through two turns of the count, and
it must fail on the netlist with one inverter turned into a buffer. The test also runs OpenSTA
again at the highest period found and 0.02 ns below it, and `make block` with a platform that
names hv_missing_1, which must stop before any stage runs. tests/lvs_block.test runs the deck
of `make lvs-block` on the block and on a reference with two cells' outputs swapped, which must
fail.

tests/standby.test reads the bench's output for a hand netlist (tests/cases/standby) and must
stop on a garbled pin line, an x, a z, a count other than the hold's, an instance or a pin left
out, inputs other than the hold's and a bench that did not finish. It picks the worst state and
the leading cell kinds with unequal totals in both orders, and must stop on a `when` that no
group satisfies and on one that two groups satisfy. Its hand case sums hv_inv_1 with A at 1 and
hv_nand2_1 with A at 1 and B at 0, beside two ties, a tap and a fill, against the two Liberty
figures read by hand at both corners, within 0.1 %. It adds a flop with RESET_B on hv_tiehi and
CLK on hv_tielo to a copy of the routed netlist, which must stop with that flop's Q named, and
must stop on a missing Liberty or routed netlist. The comparison with ngspice is tested just
past and just inside 3 % either way, in total, for a tie of either sign and with the worst
instance in both orders, and it must fail on a report whose aon_cells hv_nand2_1 was taken from
A&B to !A&!B, although that report's total stays within 3 % (ratio 0.987). The correction for
high outputs is tested by hand figures with an output just inside and just past 90 % and 10 %
of VDD, and by the second simulation of hv_nand3_1 above.

tests/well_junction.test writes small GDS files at run time (tests/cases/standby/nwell_cases.py)
and checks the merged NWell's area and perimeter for a rectangle, a T and an L, so that an edge
counted twice fails, and refuses a GDS with no NWell, none in the placed cells, a missing or
garbled file and a wrong top cell. It computes the junction line of a 10 by 4 um rectangle by
hand from ddnwpsub's parameters, read from the kit's diodes.lib, with ngspice's level 1 diode
equations and their temperature scaling. The line agrees with the hand figure within 0.03 % at
both corners against a limit of 10 %, while a perimeter counted twice moves it by 24 % at typ
and 79 % at slow (S18).

tests/context.test sums a hand netlist on a small Liberty of its own and compares the count,
area and leakage with a hand calculation within 0.1 %. Its cells' leakage states rise in one and
fall in another, so any single state in place of the mean fails. It must refuse a missing
Liberty, a leakage unit other than 1pW, a used cell with no `leakage_power` group, no area or no
entry in the Liberty, a garbled stat report, a chip area 1.1e-5 um2 above or below the sum and a
PATH without yosys. It then maps the counter onto both libraries and checks only that each has
cells and area.
