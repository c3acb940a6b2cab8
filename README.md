# zeox

zeox is a small standard-cell library for 3.3 V always-on logic on IHP SG13G2. Every cell uses
the kit's thick-oxide devices `sg13_hv_nmos` and `sg13_hv_pmos`, is drawn by our own Tcl
procedures running inside Magic with the kit's tech file, and sits on a row template of its own
(site `zeox_hv`, 0.48 um by 5.04 um), since these rows do not share rails with the 1.2 V
`sg13g2_stdcell` rows.

## Using it

```
make        # draws every cell, characterises it, writes build/gds, build/lef, build/lib, build/verilog, the cell report and the datasheets, and routes the block
make test   # make, then sign-off, our LVS of the cells and the block, the leakage check, the standby report and our own tests
```

`make` also runs the flip-flop's function bench at both corners on sign-off's extraction of its
layout (`make function-extracted`), whose clock-to-Q goes into the cell report. `make function`
runs the same bench on an ngspice copy of its CDL.

`make lvs` runs our KLayout LVS deck on every tapless cell and on a tap-flanked array of every
row cell, which `make array` writes with its reference netlist. `make lvs-cell CELL=NAME REF=FILE`
and `make lvs-array REF=FILE` compare against a reference of one's own. `doc/lvs.md` describes
the deck, its tolerances and its cases.

`make lib` characterises the cells at the three corners of `signoff/zeox.toml` (the
specification's typical and slow corners, and our own fast one) into build/lib
(doc/characterisation.md), on
as many ngspice sessions as `nproc` gives or on N with `make lib JOBS=N`, and
`make verilog` writes build/verilog from the typical Liberty. `make leakage` simulates every
leakage state of the built Liberty files again and fails when one is more than 3 % off; it never
remakes the Liberty. `make flop-power` compares OpenSTA's power of each flip-flop with the
energy that ngspice draws from its extraction. `make datasheets` writes one page and one drawing of the LEF per cell into
build/datasheets, from the Liberty, the LEF and the CDL only. `make views` copies the built LEF,
Liberty, Verilog and datasheets into `lef/`, `lib/`, `verilog/` and `doc/datasheets/`, and the
cell report into `doc/`, for a commit. GDS and extraction output are never committed.

Every Verilog model carries a `specify` block whose path delays and timing-check limits are the
typical Liberty's table values at 0.2 ns input transition and 10 fF. A flip-flop's model keeps
its state in an `always` block built from the Liberty `ff` group, with the asynchronous clear,
and its `$setuphold`, `$recrem` and `$width` checks all drive one `notifier` that sets the
state to x. Icarus Verilog, in release 12 as in 13, ignores timing checks with the warning
"Timing checks are not supported", so the checks are not simulated here. Instead,
`tests/verilog_flop.test` compares every limit in the model with the Liberty's table at the
reference point, and an Icarus testbench checks the function and the path delays. That test
takes `vvp` from the folder of the first `iverilog` on PATH, and `.ci/run` installs Debian's
`iverilog` only where the machine has none. Yosys cannot read the flip-flop's model. Without
`-specify` its parser takes `-:` for a part select, and with `-specify` it rejects the notifier
argument and `$width`. Synthesis maps onto the Liberty, which the model does not affect.

`make block` synthesises the demonstrator block, a 16-bit always-on counter, onto the typical
Liberty and places and routes it with OpenROAD-flow-scripts on our site into build/block, then
checks its cells and tap spacing, times it with OpenSTA at every corner (block/sta.tcl) and
reports its power at typ in a session of its own (block/power.tcl). `make lvs-block`
compares its GDS with its CDL in our KLayout deck. `doc/block.md` describes the block, the
platform and the results.

`make standby` takes the routed counter in Icarus into each of its held states (reset, zero,
ones, two alternating counts and 64 drawn counts, each with CLK low and high) and sums every
instance's Liberty leakage state at both corners into build/block/standby.txt, with the NWell's
junction to the substrate as a line of its own. It then compares the reset state at typ with an
ngspice operating point of the whole block, instance by instance. `make context` maps the
counter's RTL onto the kit's 1.2 V cells and onto ours for the context table of doc/block.md.

Sign-off is the machine's `signoff` command, configured in `signoff/zeox.toml`. Only a run whose
last line reads `SIGNOFF PASS` is signed off. Until then every open item stands as a row of
`signoff/pending`, which `make test` prints.

## Cells

| Cell | Function | Width (sites) |
|---|---|---|
| hv_inv_1 | Y = !A | 4 |
| hv_nand2_1 | Y = !(A & B) | 6 |
| hv_aoi21_1 | Y = !((A1 & A2) \| B1) | 8 |
| hv_dfrbp_1 | rising-edge D flip-flop, active-low reset, Q and Q_N | 38 |
| hv_buf_2 | X = A, drive 2 | 8 |
| hv_inv_2 | Y = !A, drive 2 | 6 |
| hv_inv_4 | Y = !A, drive 4 | 10 |
| hv_nor2_1 | Y = !(A \| B) | 6 |
| hv_mux2_1 | X = S ? A1 : A0 | 16 |
| hv_nand3_1 | Y = !(A & B & C) | 8 |
| hv_oai21_1 | Y = !((A1 \| A2) & B1) | 8 |
| hv_dfrbp_2 | hv_dfrbp_1 with two fingers in each output stage | 42 |
| hv_tiehi | L_HI = 1 | 4 |
| hv_tielo | L_LO = 0 | 4 |
| hv_tap | well and substrate ties | 4 |
| hv_fill_1 | rails and bands | 1 |
| hv_fill_2 | rails and bands | 2 |

`doc/datasheets/` holds one page per cell with its function, pins, size, delays, leakage by
state and a drawing of its LEF. `doc/cells.md` gives each cell's area, transistor count and gate
width beside the kit's 1.2 V cell of the same function, and the flip-flops' timing. `doc/dfrbp_layout.md` explains the
flip-flops' plans, and `doc/mux2_layout.md` the multiplexer's.

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 | drawing, GDS and LEF, with the kit's `ihp-sg13g2.magicrc` |
| Netgen, KLayout | LVS and DRC inside sign-off |
| KLayout 0.30 | our LVS deck (`klayout -b`), and the array writer through the `klayout` Python module of `$PYTHON_EXE` |
| ngspice | the benches |
| IHP SG13G2 kit | found under `$PDK_ROOT/ihp-sg13g2` |
| `signoff` | sign-off; its last line `SIGNOFF PASS` is the only sign-off |
| Tcl 8.6 with tcltest | generator, characteriser, views and tests |
| Yosys | synthesis of the block and of the context table, and in tests reads the written Verilog back and maps a register onto the flip-flop |
| Icarus Verilog | runs the flip-flop's model and the routed block in testbenches, and takes the block into its held states |
| OpenROAD-flow-scripts at `$FLOW_HOME` | the block's flow, with the kit's ihp-sg13g2 platform files |
| OpenROAD, OpenSTA | place and route, the block's timing at every corner, and power |

`.ci/run` installs the Debian packages (tcl, tcllib, make, patch, rsync, and iverilog where the
machine has no Icarus), checks that the other tools are on the machine, that `$PYTHON_EXE`
(python3 when unset) imports `klayout.db`, and runs `make test` with an empty HOME.

## Layout of the repository

| Folder | Holds |
|---|---|
| generator/ | Magic Tcl procedures and the row template |
| cells/ | one CDL, one layout plan and one description (pins, function, arcs, leakage states) per cell |
| lef/ | committed LEF views and the hand-written SITE |
| lvs/ | the KLayout LVS deck, its reader delegate and the array writer |
| char/ | the ngspice set-up, the characteriser, the CDL copy for ngspice and the function runner |
| char/benches/ | SPICE benches |
| views/ | the cell report's and the Verilog's writers |
| lib/, verilog/ | committed Liberty and Verilog views |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest files, cases/, fixtures/ and faults/ |
| doc/ | template.md, cells.md, characterisation.md, lvs.md and design_review.rst |
