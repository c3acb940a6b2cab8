<!-- Written by views/cells_report.tcl in `make` from build/lef, cells/*.cdl and the Liberty of every corner; `make views` copies it here. -->
# zeox cells

Each figure below comes from the cell's LEF outline and its CDL, as `make` builds them. The
area is the outline's, a whole number of 0.48 um sites by the 5.04 um row. Transistors count
every finger (a device card with m = 2 counts two), and the gate width adds W over every
finger.

| Cell | Sites | Width (um) | Area (um2) | Transistors | Gate width (um) | Kit cell | Kit area (um2) |
|---|---|---|---|---|---|---|---|
| hv_inv_1 | 4 | 1.92 | 9.68 | 2 | 2.80 | sg13g2_inv_1 | 5.44 |
| hv_nand2_1 | 6 | 2.88 | 14.52 | 4 | 5.60 | sg13g2_nand2_1 | 7.26 |
| hv_aoi21_1 | 8 | 3.84 | 19.35 | 6 | 8.40 | sg13g2_a21oi_1 | 9.07 |
| hv_dfrbp_1 | 38 | 18.24 | 91.93 | 28 | 24.90 | sg13g2_dfrbp_1 | 52.62 |
| hv_buf_2 | 8 | 3.84 | 19.35 | 6 | 8.40 | sg13g2_buf_2 | 9.07 |
| hv_tiehi | 4 | 1.92 | 9.68 | 2 | 2.80 | sg13g2_tiehi | 7.26 |
| hv_tielo | 4 | 1.92 | 9.68 | 2 | 2.80 | sg13g2_tielo | 7.26 |
| hv_tap | 4 | 1.92 | 9.68 | 0 | 0.00 | none | - |
| hv_fill_1 | 1 | 0.48 | 2.42 | 0 | 0.00 | sg13g2_fill_1 | 1.81 |
| hv_fill_2 | 2 | 0.96 | 4.84 | 0 | 0.00 | sg13g2_fill_2 | 3.63 |
| hv_inv_2 | 6 | 2.88 | 14.52 | 4 | 5.60 | sg13g2_inv_2 | 7.26 |
| hv_inv_4 | 10 | 4.80 | 24.19 | 8 | 11.20 | sg13g2_inv_4 | 10.89 |
| hv_nor2_1 | 6 | 2.88 | 14.52 | 4 | 5.60 | sg13g2_nor2_1 | 7.26 |
| hv_mux2_1 | 16 | 7.68 | 38.71 | 12 | 16.80 | sg13g2_mux2_1 | 18.14 |
| hv_nand3_1 | 8 | 3.84 | 19.35 | 6 | 8.40 | sg13g2_nand3_1 | 9.07 |
| hv_oai21_1 | 8 | 3.84 | 19.35 | 6 | 8.40 | sg13g2_o21ai_1 | 9.07 |
| hv_dfrbp_2 | 42 | 20.16 | 101.61 | 32 | 30.50 | sg13g2_dfrbp_2 | 54.43 |

The kit cells are those of the 1.2 V `sg13g2_stdcell` library with the same function, on their
3.78 um row, and their area is read from that library's LEF. They use thin-oxide devices at
0.13 um and are shown only to place our cells, never as a mark to pass. The kit has no tap
cell of its own.

## Timing and leakage at typ_3p30V_25C

These figures are read from build/lib/zeox_hv_typ_3p30V_25C.lib, which `make` writes with
char/characterise.tcl from ngspice runs (mos_tt, 3.3 V, 25 C) on the netlists that `signoff
extract` writes from the layout. Delays are read at 0.2 ns input transition and 10 fF, the
point of the Verilog specify delays, between the 50 % points of input and output. Rise and
fall name the output's edge. Each arc is the slowest of the states of the other inputs that
let it through. For hv_mux2_1's S, whose output rises with it in one state and falls in the
other, that is the default group of the Liberty. The flip-flop's arcs start at its clock and
are given in its own section.

| Cell | Arc | Rise (ns) | Fall (ns) |
|---|---|---|---|
| hv_inv_1 | A to Y | 0.1293 | 0.1267 |
| hv_nand2_1 | A to Y | 0.1334 | 0.1742 |
| hv_nand2_1 | B to Y | 0.1439 | 0.1637 |
| hv_aoi21_1 | A1 to Y | 0.1970 | 0.2148 |
| hv_aoi21_1 | A2 to Y | 0.2166 | 0.2070 |
| hv_aoi21_1 | B1 to Y | 0.2116 | 0.1365 |
| hv_buf_2 | A to X | 0.2057 | 0.2140 |
| hv_inv_2 | A to Y | 0.0924 | 0.0880 |
| hv_inv_4 | A to Y | 0.0696 | 0.0645 |
| hv_nor2_1 | A to Y | 0.1858 | 0.1520 |
| hv_nor2_1 | B to Y | 0.1892 | 0.1321 |
| hv_mux2_1 | A0 to X | 0.2683 | 0.3006 |
| hv_mux2_1 | A1 to X | 0.3446 | 0.3173 |
| hv_mux2_1 | S to X | 0.3355 | 0.3657 |
| hv_nand3_1 | A to Y | 0.1406 | 0.2274 |
| hv_nand3_1 | B to Y | 0.1521 | 0.2312 |
| hv_nand3_1 | C to Y | 0.1594 | 0.2293 |
| hv_oai21_1 | A1 to Y | 0.2179 | 0.1763 |
| hv_oai21_1 | A2 to Y | 0.2172 | 0.2081 |
| hv_oai21_1 | B1 to Y | 0.1356 | 0.2112 |

Input capacitance is the charge the input draws over a 0.2 ns ramp, over the swing, the
mean of rise and fall, with the other inputs set so that the input's first arc passes and
10 fF on the output. The flip-flop's inputs are measured with no output moving, and its D
with CLK low, because the open input transmission gate then adds the master's node.

| Cell | Pin | Capacitance (fF) |
|---|---|---|
| hv_inv_1 | A | 6.25 |
| hv_nand2_1 | A | 6.52 |
| hv_nand2_1 | B | 6.08 |
| hv_aoi21_1 | A1 | 6.27 |
| hv_aoi21_1 | A2 | 6.11 |
| hv_aoi21_1 | B1 | 6.51 |
| hv_dfrbp_1 | D | 14.02 |
| hv_dfrbp_1 | CLK | 4.43 |
| hv_dfrbp_1 | RESET_B | 10.83 |
| hv_buf_2 | A | 6.58 |
| hv_inv_2 | A | 12.33 |
| hv_inv_4 | A | 24.68 |
| hv_nor2_1 | A | 6.12 |
| hv_nor2_1 | B | 6.48 |
| hv_mux2_1 | A0 | 6.50 |
| hv_mux2_1 | A1 | 6.23 |
| hv_mux2_1 | S | 13.13 |
| hv_nand3_1 | A | 6.52 |
| hv_nand3_1 | B | 6.38 |
| hv_nand3_1 | C | 6.36 |
| hv_oai21_1 | A1 | 6.34 |
| hv_oai21_1 | A2 | 6.23 |
| hv_oai21_1 | B1 | 6.55 |
| hv_dfrbp_2 | D | 14.02 |
| hv_dfrbp_2 | CLK | 4.44 |
| hv_dfrbp_2 | RESET_B | 10.84 |

Leakage is the supply current times VDD with the inputs held and the output open. The
flip-flop's states also name the stored value Q. The Liberty's cell_leakage_power is the mean
of the states.

| Cell | State | Leakage (pW) |
|---|---|---|
| hv_inv_1 | !A | 0.06275 |
| hv_inv_1 | A | 0.6249 |
| hv_inv_1 | mean | 0.3438 |
| hv_nand2_1 | !A&!B | 0.02274 |
| hv_nand2_1 | !A&B | 0.06272 |
| hv_nand2_1 | A&!B | 0.05658 |
| hv_nand2_1 | A&B | 1.248 |
| hv_nand2_1 | mean | 0.3475 |
| hv_aoi21_1 | !A1&!A2&!B1 | 0.07335 |
| hv_aoi21_1 | !A1&!A2&B1 | 0.6249 |
| hv_aoi21_1 | !A1&A2&!B1 | 0.1133 |
| hv_aoi21_1 | !A1&A2&B1 | 0.6249 |
| hv_aoi21_1 | A1&!A2&!B1 | 0.1072 |
| hv_aoi21_1 | A1&!A2&B1 | 0.6249 |
| hv_aoi21_1 | A1&A2&!B1 | 0.5499 |
| hv_aoi21_1 | A1&A2&B1 | 0.5104 |
| hv_aoi21_1 | mean | 0.4036 |
| hv_dfrbp_1 | !D&!CLK&!RESET_B&!Q | 1.997 |
| hv_dfrbp_1 | !D&CLK&!RESET_B&!Q | 2.431 |
| hv_dfrbp_1 | D&!CLK&!RESET_B&!Q | 1.782 |
| hv_dfrbp_1 | D&CLK&!RESET_B&!Q | 2.26 |
| hv_dfrbp_1 | !D&!CLK&RESET_B&!Q | 2.042 |
| hv_dfrbp_1 | !D&!CLK&RESET_B&Q | 2.086 |
| hv_dfrbp_1 | !D&CLK&RESET_B&!Q | 2.457 |
| hv_dfrbp_1 | !D&CLK&RESET_B&Q | 2.538 |
| hv_dfrbp_1 | D&!CLK&RESET_B&!Q | 2.82 |
| hv_dfrbp_1 | D&!CLK&RESET_B&Q | 2.506 |
| hv_dfrbp_1 | D&CLK&RESET_B&!Q | 2.286 |
| hv_dfrbp_1 | D&CLK&RESET_B&Q | 2.156 |
| hv_dfrbp_1 | mean | 2.28 |
| hv_buf_2 | !A | 1.311 |
| hv_buf_2 | A | 0.7382 |
| hv_buf_2 | mean | 1.024 |
| hv_tiehi | any | 0 |
| hv_tielo | any | 0 |
| hv_inv_2 | !A | 0.1133 |
| hv_inv_2 | A | 1.248 |
| hv_inv_2 | mean | 0.6806 |
| hv_inv_4 | !A | 0.2267 |
| hv_inv_4 | A | 2.496 |
| hv_inv_4 | mean | 1.361 |
| hv_nor2_1 | !A&!B | 0.1133 |
| hv_nor2_1 | !A&B | 0.6249 |
| hv_nor2_1 | A&!B | 0.2796 |
| hv_nor2_1 | A&B | 0.4613 |
| hv_nor2_1 | mean | 0.3698 |
| hv_mux2_1 | !A0&!A1&!S | 0.761 |
| hv_mux2_1 | !A0&!A1&S | 1.323 |
| hv_mux2_1 | !A0&A1&!S | 0.7948 |
| hv_mux2_1 | !A0&A1&S | 1.246 |
| hv_mux2_1 | A0&!A1&!S | 1.373 |
| hv_mux2_1 | A0&!A1&S | 1.357 |
| hv_mux2_1 | A0&A1&!S | 1.373 |
| hv_mux2_1 | A0&A1&S | 1.594 |
| hv_mux2_1 | mean | 1.228 |
| hv_nand3_1 | !A&!B&!C | 0.01892 |
| hv_nand3_1 | !A&!B&C | 0.02274 |
| hv_nand3_1 | !A&B&!C | 0.02294 |
| hv_nand3_1 | !A&B&C | 0.0627 |
| hv_nand3_1 | A&!B&!C | 0.02651 |
| hv_nand3_1 | A&!B&C | 0.05659 |
| hv_nand3_1 | A&B&!C | 0.0605 |
| hv_nand3_1 | A&B&C | 1.873 |
| hv_nand3_1 | mean | 0.268 |
| hv_oai21_1 | !A1&!A2&!B1 | 0.03061 |
| hv_oai21_1 | !A1&!A2&B1 | 0.1031 |
| hv_oai21_1 | !A1&A2&!B1 | 0.06272 |
| hv_oai21_1 | !A1&A2&B1 | 0.9026 |
| hv_oai21_1 | A1&!A2&!B1 | 0.06273 |
| hv_oai21_1 | A1&!A2&B1 | 1.248 |
| hv_oai21_1 | A1&A2&!B1 | 0.06272 |
| hv_oai21_1 | A1&A2&B1 | 1.084 |
| hv_oai21_1 | mean | 0.4446 |
| hv_dfrbp_2 | !D&!CLK&!RESET_B&!Q | 2.671 |
| hv_dfrbp_2 | !D&CLK&!RESET_B&!Q | 3.104 |
| hv_dfrbp_2 | D&!CLK&!RESET_B&!Q | 2.456 |
| hv_dfrbp_2 | D&CLK&!RESET_B&!Q | 2.933 |
| hv_dfrbp_2 | !D&!CLK&RESET_B&!Q | 2.716 |
| hv_dfrbp_2 | !D&!CLK&RESET_B&Q | 2.76 |
| hv_dfrbp_2 | !D&CLK&RESET_B&!Q | 3.13 |
| hv_dfrbp_2 | !D&CLK&RESET_B&Q | 3.213 |
| hv_dfrbp_2 | D&!CLK&RESET_B&!Q | 3.494 |
| hv_dfrbp_2 | D&!CLK&RESET_B&Q | 3.18 |
| hv_dfrbp_2 | D&CLK&RESET_B&!Q | 2.959 |
| hv_dfrbp_2 | D&CLK&RESET_B&Q | 2.829 |
| hv_dfrbp_2 | mean | 2.954 |

## Flip-flops

hv_dfrbp_1 is 38 sites, 18.24 um by 5.04 um, or 91.93 um2. The aim was 85 um2 or less; doc/dfrbp_layout.md, "Area", says what holds it larger.

The table below reads hv_dfrbp_1 from the same typical Liberty, at 0.2 ns on every input
transition and 10 fF on Q, which are grid points of its tables. Setup, hold, recovery and
removal are read at 0.2 ns on both CLK and the constrained input, and each pulse width at
0.2 ns on its own pin. Rise and fall name the edge of Q for clock to Q and the edge of the
constrained input for the constraints. The leakage rows give the mean, lowest and highest
of the flip-flop's states in the leakage table above.

Beside it is the kit's sg13g2_dfrbp_1 from sg13g2_stdcell_typ_1p20V_25C.lib, the
typical 1.2 V Liberty of `sg13g2_stdcell`. Its tables have axes of their own, so each kit
figure is interpolated at the point in the column "Kit read at", between the kit's grid
points in the column beside it. A point past the end of a kit axis would be read at that
end, and that column would show it. The kit's leakage is converted to pW from its
leakage_power_unit of 1pW. Like the kit areas, these figures only place our
flip-flop and are never a mark to pass.

| Figure | hv_dfrbp_1 | sg13g2_dfrbp_1 | Kit read at | Kit grid around it |
|---|---|---|---|---|
| Clock to Q, Q rising (ns) | 0.8105 | 0.2837 | CLK 0.2 ns, Q 10 fF | CLK 0.174 to 0.3294 ns, Q 1 to 23.4 fF |
| Clock to Q, Q falling (ns) | 0.7010 | 0.2624 | CLK 0.2 ns, Q 10 fF | CLK 0.174 to 0.3294 ns, Q 1 to 23.4 fF |
| Setup, D rising (ns) | -0.0320 | 0.1424 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Setup, D falling (ns) | 0.0445 | 0.1344 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Hold, D rising (ns) | 0.2000 | -0.0855 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Hold, D falling (ns) | 0.0125 | -0.0531 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Recovery, RESET_B rising (ns) | -0.1450 | 0.1483 | RESET_B 0.2 ns, CLK 0.2 ns | RESET_B 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Removal, RESET_B rising (ns) | 0.2420 | -0.1328 | RESET_B 0.2 ns, CLK 0.2 ns | RESET_B 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Pulse width, CLK high (ns) | 0.4665 | 0.3816 | CLK 0.2 ns | CLK 0.0186 to 0.51636 ns |
| Pulse width, CLK low (ns) | 0.4215 | 0.3938 | CLK 0.2 ns | CLK 0.0186 to 0.51636 ns |
| Pulse width, RESET_B low (ns) | 0.5145 | 0.3816 | RESET_B 0.2 ns | RESET_B 0.0186 to 0.51636 ns |
| Leakage, mean of the states (pW) | 2.28 | 567 | 12 states | - |
| Leakage, lowest state (pW) | 1.782 | 486.7 | - | - |
| Leakage, highest state (pW) | 2.82 | 652.1 | - | - |

The next table gives the clock to Q, setup and hold of hv_dfrbp_1 with a column for each
corner of signoff/zeox.toml, read at the same points as above from the Liberty that `make lib`
writes for the corner. The corners are
typ_3p30V_25C (tt, 3.3 V, 25 C), slow_3p00V_125C (ss, 3.0 V, 125 C) and fast_3p60V_m40C (ff, 3.6 V, -40 C).
The fast corner is our own, added for hold beside the two corners of the specification. The
kit column is sg13g2_dfrbp_1 from sg13g2_stdcell_fast_1p32V_m40C.lib, the fast
Liberty of the kit's 1.2 V set, read in the same way as the typical kit column above and only
as context.

| Figure | typ_3p30V_25C | slow_3p00V_125C | fast_3p60V_m40C | sg13g2_dfrbp_1, fast_1p32V_m40C | Kit read at | Kit grid around it |
|---|---|---|---|---|---|---|
| Clock to Q, Q rising (ns) | 0.8105 | 1.2383 | 0.5766 | 0.1965 | CLK 0.2 ns, Q 10 fF | CLK 0.174 to 0.3294 ns, Q 1 to 23.4 fF |
| Clock to Q, Q falling (ns) | 0.7010 | 1.0808 | 0.4952 | 0.1851 | CLK 0.2 ns, Q 10 fF | CLK 0.174 to 0.3294 ns, Q 1 to 23.4 fF |
| Setup, D rising (ns) | -0.0320 | -0.0295 | -0.0240 | 0.0972 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Setup, D falling (ns) | 0.0445 | 0.0855 | 0.0285 | 0.0836 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Hold, D rising (ns) | 0.2000 | 0.2980 | 0.1475 | -0.0614 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Hold, D falling (ns) | 0.0125 | 0.0155 | 0.0100 | -0.0353 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |

hv_dfrbp_2 is 42 sites, 20.16 um by 5.04 um, or 101.61 um2.
It is hv_dfrbp_1 with two fingers in each of the Q and Q_N output stages (doc/dfrbp_layout.md,
"hv_dfrbp_2"), and the two tables below read it in the same way, beside the kit's
sg13g2_dfrbp_2.

| Figure | hv_dfrbp_2 | sg13g2_dfrbp_2 | Kit read at | Kit grid around it |
|---|---|---|---|---|
| Clock to Q, Q rising (ns) | 0.8442 | 0.3242 | CLK 0.2 ns, Q 10 fF | CLK 0.174 to 0.3294 ns, Q 1 to 46.8 fF |
| Clock to Q, Q falling (ns) | 0.7398 | 0.2893 | CLK 0.2 ns, Q 10 fF | CLK 0.174 to 0.3294 ns, Q 1 to 46.8 fF |
| Setup, D rising (ns) | -0.0265 | 0.1414 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Setup, D falling (ns) | 0.0385 | 0.1344 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Hold, D rising (ns) | 0.2010 | -0.0849 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Hold, D falling (ns) | 0.0160 | -0.0537 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Recovery, RESET_B rising (ns) | -0.1355 | 0.1468 | RESET_B 0.2 ns, CLK 0.2 ns | RESET_B 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Removal, RESET_B rising (ns) | 0.2240 | -0.1331 | RESET_B 0.2 ns, CLK 0.2 ns | RESET_B 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Pulse width, CLK high (ns) | 0.5510 | 0.3979 | CLK 0.2 ns | CLK 0.0186 to 0.51636 ns |
| Pulse width, CLK low (ns) | 0.4260 | 0.3938 | CLK 0.2 ns | CLK 0.0186 to 0.51636 ns |
| Pulse width, RESET_B low (ns) | 0.6610 | 0.3836 | RESET_B 0.2 ns | RESET_B 0.0186 to 0.51636 ns |
| Leakage, mean of the states (pW) | 2.954 | 686.1 | 12 states | - |
| Leakage, lowest state (pW) | 2.456 | 606.9 | - | - |
| Leakage, highest state (pW) | 3.494 | 769.1 | - | - |

| Figure | typ_3p30V_25C | slow_3p00V_125C | fast_3p60V_m40C | sg13g2_dfrbp_2, fast_1p32V_m40C | Kit read at | Kit grid around it |
|---|---|---|---|---|---|---|
| Clock to Q, Q rising (ns) | 0.8442 | 1.2852 | 0.6024 | 0.2235 | CLK 0.2 ns, Q 10 fF | CLK 0.174 to 0.3294 ns, Q 1 to 46.8 fF |
| Clock to Q, Q falling (ns) | 0.7398 | 1.1522 | 0.5183 | 0.2045 | CLK 0.2 ns, Q 10 fF | CLK 0.174 to 0.3294 ns, Q 1 to 46.8 fF |
| Setup, D rising (ns) | -0.0265 | -0.0210 | -0.0190 | 0.0972 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Setup, D falling (ns) | 0.0385 | 0.0690 | 0.0270 | 0.0836 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Hold, D rising (ns) | 0.2010 | 0.2990 | 0.1480 | -0.0608 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |
| Hold, D falling (ns) | 0.0160 | 0.0195 | 0.0135 | -0.0358 | D 0.2 ns, CLK 0.2 ns | D 0.0186 to 0.51636 ns, CLK 0.0186 to 0.51636 ns |

hv_dfrbp_1's function bench (char/benches/hv_dfrbp_1_function.sp) clocks a sequence of
captures, holds and resets through the netlist that `signoff extract` writes from the layout.
The figures below are from `make function-extracted` at typ_3p30V_25C, with 5 fF on Q and
Q_N and 0.2 ns input ramps, measured between the 50 % points of the two edges. This bench is
a second simulation, separate from the characterisation that writes the Liberty, so its
clock to Q need not match the first table above.

| Figure | Value (ns) |
|---|---|
| Clock to Q, Q rising | 0.741 |
| Clock to Q, Q falling | 0.634 |
| RESET_B to Q, CLK high | 0.532 |
| RESET_B to Q, CLK low | 0.544 |
