# zeox LVS with the reader delegate

Sign-off's lvs (Magic and Netgen) is the library's LVS sign-off. Our KLayout deck,
`lvs/zeox.lvs`, asks two questions that it does not: does every device carry the multiplicity
its schematic states, and does every body land on the right rail once the cells stand in a row
between taps. The architecture's "LVS with the reader delegate" gives the design.

## Commands

```
make lvs                              # every tapless cell in cell mode, and the array in array mode
make lvs-cell CELL=NAME REF=FILE      # one cell against a reference of one's own
make array                            # build/array/array.gds and its netlist build/array/array.spice
make array-own OUT=DIR [CDL=CELL=FILE] [LAYOUT=CELL=FILE]
make lvs-array [REF=FILE]             # the array against an array netlist of one's own
make lvs-block [REF=FILE]             # the routed block against its CDL, or a CDL of one's own
```

Each comparison runs `tclsh lvs/run.tcl MODE LAYOUT CELL REFERENCE REPORT`, which calls
`klayout -b -r lvs/zeox.lvs` and reads the report the deck writes (build/lvs/NAME.txt, KLayout's
output beside it as NAME.log). The report ends in `result MATCH` or `result MISMATCH`. The run
fails on a mismatch, and also when KLayout is missing, a file is missing, the deck stops before
its report, or the report has no result line.

## Modes

| Mode | Layout | Devices | Reference |
|---|---|---|---|
| cell | one tapless cell | MOS3: the body is dropped, as a tapless cell ties no body | `cells/NAME.cdl` |
| array | build/array/array.gds, flat | MOS4: PMOS body on NWell, NMOS body on the substrate | build/array/array.spice, flattened |
| block | build/block/6_final.gds, hierarchical | MOS4, as in array mode | build/block/6_final.cdl with every `cells/*.cdl`, flattened |

The array is written by `lvs/array.py`: two rows of `hv_tap CELL hv_tap CELL ... hv_tap` holding
every drawn row cell, abutted at their prBoundary, the second row mirrored about the shared VDD
rail with the cells in reverse order. The same placement writes the reference: each cell's CDL
as it stands (bodies on VDD and VSS), one X card per placed cell, signal pins on nets named
`r{row}_{place}_{PIN}`. The array's GDS repeats each signal pin label in the top cell under
that name; in array mode the deck reads only these labels and the rail labels, so that the
comparer can tell the many like cells apart and names the place of a fault. In the layout the
NWell joins VDD and the substrate joins VSS only through the taps' ties.

In block mode the deck compares the block routed by OpenROAD-flow-scripts (top cell
`aon_counter_top`, one GDS cell per library cell, the routing on Metal1 to Metal5 and the power
grid on TopMetal1 and TopMetal2) with the CDL that OpenROAD's `write_cdl` wrote for it. That CDL
calls the cells but holds none of their subcircuits, and KLayout's reader would take each cell
it has not read for an empty circuit. So the deck writes a file of `.INCLUDE` lines for every
`cells/*.cdl` and the block's CDL beside the report, as NAME.reference.cdl, and reads that. It
extracts the layout in deep mode with four threads and flattens both netlists before the
comparison, because in the layout a cell's bodies reach its rails only through the taps outside
it.

Only the top cell's labels name nets, which are the block's ports and VDD and VSS. The cells'
own pin labels are deleted from the layout as it is read, since an A in every cell would give
many nets one name. The comparer pairs nets by what they connect and uses their names only as
hints, so a port label on the wrong net would still match. In every mode a labelled net that the
comparer pairs with a net of another name is therefore a mismatch:

```
net clk of the layout against CLEAR of the reference: named differently
```

## Devices

sg13_hv_nmos is N+ Activ under GatPoly with ThickGateOx outside NWell; sg13_hv_pmos is P+ Activ
(Activ under pSD) under GatPoly with ThickGateOx inside NWell. Layers are read by the kit's GDS
numbers (Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0 and its text 8/25, Metal2 10/0 and 10/25,
pSD 14/0, Via1 19/0, NWell 31/0, ThickGateOx 44/0). The routing above them is read in every
mode, though only the block has it: Via2 29/0, Metal3 30/0, Via3 49/0, Metal4 50/0, Via4 66/0,
Metal5 67/0, TopVia1 125/0, TopMetal1 126/0, TopVia2 133/0 and TopMetal2 134/0, each metal with
its text on datatype 25. A gate without ThickGateOx, an N+ gate in NWell or a P+ gate outside it
is reported as a `layer:` line and fails the run.

Each drawn finger is one device with M = 1. Parallel fingers (same gate, same pair of
diffusions, same body in array and block mode, same L) combine into one, adding W and M.

## The reader delegate

`lvs/mos_reader.rb` reads the references through KLayout's Spice reader:

- Each M card is a device of its model, with three terminals in cell mode (the body dropped, as
  in the KLayout forum thread on ignoring the fourth MOS terminal) and four in array and block
  mode.
- A card's `m` multiplies its W and is kept as a parameter M of its own, as in the thread on
  custom device parameters. So W = 2 um with m = 1 and W = 1 um with m = 2 have the same W and
  differ in M.
- All cards of one model share one device class, so that parallel cards combine as drawn
  fingers do. KLayout's `device_class_by_name` finds no lower-case class name in the reader's
  netlist, so the delegate looks the class up itself.
- Each ntap1 and ptap1 card joins its two nets, as sign-off's LVS does, and is counted for its
  circuit; it makes no device. The joins wait until the whole netlist is read, because a net
  joined into another is gone while later cards still name it.
- It refuses, with the card's name: a model other than sg13_hv_nmos and sg13_hv_pmos, a W, L or
  m that is not a number, a W or L not above zero, and an m that is not a whole number of at
  least 1. It refuses an M card without w or l, with the card's text, where KLayout's reader
  would give a default. KLayout's reader itself refuses an M card without four nets.

## Tolerances

| Parameter | Tolerance |
|---|---|
| W | 1 % of the mean of the two values |
| L | 1 % of the mean of the two values |
| M | exact |

A device pair whose parameters differ is a mismatch, reported as
`device MN1 (sg13_hv_nmos) differs in W and M: layout ... W 1.6, L 0.6, M 2; reference W 0.8, ...`.
A device on a wrong net is reported as `device NAME (MODEL) differs at TERMINAL: layout ... on
NET, reference on NET`. A net or pin that the comparer paired only by resolving an ambiguity is
counted in the report, not failed.

## Ties

A tie is a region of the layers, never a text label: N+ Activ inside NWell under Cont is a well
tie, P+ Activ outside NWell under Cont a substrate tie. In each placed cell of the array or the
block (or the one cell in cell mode) the deck counts the ties whose centre lies inside the
cell's prBoundary and compares the count with the cell's ntap1 and ptap1 cards. The block's
vias are placed cells without a prBoundary and are left out. A count that differs gives a line
such as this one:

```
ties: hv_tap at (0.00, 0.00) has 0 P+ substrate tie(s) in the layout and 1 ptap1 card(s) in the reference
```

In array and block mode the report also counts the bodies of each model by the net they sit on,
in both netlists (`bodies: sg13_hv_nmos: layout 68 on VSS; reference 68 on VSS`). This line
explains a mismatch; the comparison decides it.

## The tap fault

`tests/faults/tap_substrate_contact_removed.patch` removes hv_tap's only substrate tie from its
plan and keeps the ptap1 card of its CDL. Sign-off runs it twice (design review R7): through drc
(LU.b on the row cells between the patched taps) and as `tap_substrate_contact_lvs`, whose
command is `make lvs-array` in the patched copy and which must print
`0 P+ substrate tie(s) in the layout and 1 ptap1 card(s)`.

Two comparisons see the fault:

- the tie count: every hv_tap has no substrate tie against one ptap1 card;
- the NMOS bodies: with no substrate tie, the substrate joins no rail, so every NMOS body sits
  on a floating net where the reference has VSS (`bodies: sg13_hv_nmos: layout 68 on
  SUBSTRATE; reference 68 on VSS`), and the circuits do not match.

Where the ptap1 card goes with the shape, the tie count compares 0 with 0 and finds nothing; the
bodies alone carry the fault. tests/lvs.test runs both (tap-fault and tap-fault-card-removed),
on an hv_tap drawn by the generator from a patched copy of its plan.

## Cases

tests/lvs.test runs these, each against the built cells and array; inputs are in
tests/cases/lvs/.

| Case | Mode | Must |
|---|---|---|
| hv_inv_1 against its CDL; the clean array | cell; array | match, the array with 216 devices on each side, 34 ntap1 and 34 ptap1 ties, and 108 NMOS bodies on VSS |
| hv_buf_2_m_dropped.cdl | cell | fail: MN1 and MP1 differ in W and M |
| hv_inv_1_w_split.cdl: one 2.00 um finger against 1.00 um with m = 2 | cell | fail: MP0 differs in M |
| hv_buf_2_w_joined.cdl: two 0.80 um fingers against 1.60 um with m = 1 | cell | fail: MN1 differs in M |
| hv_inv_1_body_on_vdd.cdl | cell | match, as the body is dropped |
| the same CDL in the array | array | fail: R0_1.MN0 and R1_31.MN0 differ at B, reference on VDD |
| hv_inv_1_w_inside_limit.cdl, hv_inv_1_w_past_limit.cdl | cell | W 0.95 % off matches, 1.05 % off fails |
| hv_inv_1_l_inside_limit.cdl, hv_inv_1_l_past_limit.cdl | cell | L 0.83 % off matches, 1.17 % off fails |
| hv_tap_extra_ptap1.cdl, hv_tap_no_ptap1.cdl | array | fail on the tie count, 1 tie against 2 cards and against 0 |
| hv_inv_1 with its A and Y labels trading names, written by labels_swapped.rb | cell | fail: A and Y each named differently |
| hv_inv_1_garbled.cdl, hv_inv_1_three_nets.cdl, hv_inv_1_nokit_model.cdl, hv_inv_1_no_w.cdl, hv_inv_1_w_zero.cdl, hv_inv_1_m_half.cdl, a missing reference, a missing layout, a cell not in the layout, an unknown mode | cell | fail with a message naming the card, line or file |
| hv_inv_1_no_vss.cdl, a missing CDL, a replacement without its file | array writer | fail with a message |
| reader_cards.cdl through tests/lvs_reader.rb | reader alone | ties join VDD and two well nets named before the bodies on them; W times m; M kept; three and four terminals |

The fill cells hold no device, so their cell-mode comparison matches two empty circuits and
compares no device.

tests/lvs_block.test runs the block mode's cases on build/block/6_final.gds and its CDL. As the
routed netlist changes with every run, the wrong inputs are written from these files by
`tests/cases/lvs/block_outputs_swapped.tcl` and `tests/cases/lvs/labels_swapped.rb`, and
the counts of the clean block are held against the other side or the CDL.

| Case | Must |
|---|---|
| the clean block | match, with as many devices on each side, one ntap1 and one ptap1 tie per hv_tap of the CDL, and the bodies on VSS and VDD alike on both sides |
| the first two hv_nand2_1 driving each other's output net in the reference | fail, with the circuit not matched and the device counts alike |
| the first two port labels by name carrying each other's name | fail: each of the two nets named differently |
| a missing reference, a reference without the block's subcircuit, the swap on a CDL without two hv_nand2_1 | fail with a message |

The block's inner nets have no names in the layout, so the comparer reports a swap where its
pairing broke off, which need not be at the two swapped cells.

## Run time

`make lvs` ran every comparison in 18 s on this machine (8 cores, one comparison at a time),
in the `make test` run of 2026-12-23 for issue 9. Its budget is 2 minutes; `make test` prints
the time of each run. A block-mode comparison of the routed counter, about 1000 devices after
combining, takes about 2.5 s with four threads.
