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
structural module with one of each combinational cell and both ties. Sign-off's routed check
needs every row cell in the block, and synthesis picks neither tie for a counter. The ties
drive the inputs of the other hand-placed cells, which drive each other in a chain. Their
outputs reach no port, so the flow's `eliminate_dead_logic` at floorplan and the buffer removal
at global placement would delete them, and a Yosys `keep` does not reach the database.
block/keep_cells.tcl, run from the flow's `PRE_FLOORPLAN_TCL` hook, therefore connects their
supplies and sets `set_dont_touch` on them. The supplies come first because `global_connect`
skips dont_touch instances. A dont_touch input on a functional net is avoided, because the
resizer then cannot buffer that net (it stopped with RSZ-3006 on `rst_n` in a trial).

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
of every row, block/tap_spacing.tcl), build/block/timing.txt (OpenSTA at both corners,
block/sta.tcl) and a picture, build/block/aon_counter.png, drawn by KLayout with the kit's layer
colours (block/picture.py). The picture and the routed results are not committed. To look at
the block, run `make block` and open the PNG, or open build/block/6_final.gds in KLayout.

## Results

The figures below come from a run of `make block` on this machine (8 cores, four for the flow)
on the cells and block sources of commit 7a5d989, the first with all fourteen drawn cells.

### Cells

| Cell | Instances | Added by aon_cells |
|---|---|---|
| hv_dfrbp_1 | 16 | |
| hv_nand2_1 | 37 | 1 |
| hv_nor2_1 | 34 | 1 |
| hv_buf_2 | 28 | 1 |
| hv_inv_1 | 24 | 1 |
| hv_aoi21_1 | 10 | 1 |
| hv_mux2_1 | 8 | 1 |
| hv_inv_2 | 1 | 1 |
| hv_inv_4 | 1 | 1 |
| hv_tiehi | 1 | 1 |
| hv_tielo | 1 | 1 |
| hv_tap | 86 | |
| hv_fill_2 | 717 | |
| hv_fill_1 | 56 | |

With NOR and mux cells to choose from, synthesis takes 33 hv_nor2_1 and 7 hv_mux2_1 where it
took inverters and NANDs before (47 hv_inv_1 and 62 hv_nand2_1 on the cells of issue 17), and it
never picks the larger inverters, so they stand in the block through aon_cells alone.

### Floorplan and routing

| Figure | Value |
|---|---|
| die | 111.72 by 111.72 um |
| core | 8273.7 um2, 18 rows of 190 sites |
| cell area, taps included, fill not | 4669 um2, 56 % of the core |
| taps | 86; the widest gap is 34.56 um, within 36 um |
| wirelength | 3433 um after detailed routing, 2024 um on Metal2, 1405 um on Metal3 and 3 um on Metal4 |
| detailed routing violations | 0, from 6 after the first round |
| antenna violations | 0 |
| worst IR drop | 0.30 mV, on VSS |

### Timing and power

| Corner | Setup slack | Hold slack |
|---|---|---|
| typ_3p30V_25C | 10.050 ns | 1.079 ns |
| slow_3p00V_125C | 8.963 ns | 1.703 ns |

The worst setup path at 20 ns runs from `enable` through the carry chain to `terminal`, an
input to an output. At shorter periods the count's own path from flop to flop limits the
block, and the slow corner meets the SDC's constraints up to 159.5 MHz (6.27 ns), found by
bisection on the period to 0.01 ns, against 144.3 MHz on the cells of issue 17. Both corners
read the same SPEF, since the kit's extraction rules hold one corner, so the slow corner's
wires are at nominal RC.

OpenSTA puts the block's power at typ and 50 MHz at 0.311 mW, with every input but the clock
toggling 0.1 times per period. Internal power is 68 % of it, most of it in the flip-flops,
whose Liberty gives Q and Q_N each the whole internal energy of a clock edge
(doc/characterisation.md), so this figure counts that energy twice. Leakage at typ is 164 pW.

### DRC and LVS

| Check | Result |
|---|---|
| sign-off's routed check, DRC in the kit's KLayout deck | no violation |
| sign-off's routed check, LVS | 1056 devices match |
| `make lvs-block`, our deck in four terminals against the CDL of `write_cdl`, taps and fill included | MATCH, 1056 devices on each side |

### Run time

| Stage | Time (s) |
|---|---|
| synthesis | 5.1 |
| floorplan | 8.6 |
| placement | 9.5 |
| clock tree | 4.6 |
| routing | 16.6 |
| finish | 11.8 |

The whole flow took 56 s, against a budget of 10 minutes, and .ci/run prints the time of
`make block`.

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
