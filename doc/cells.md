<!-- Written by views/cells_report.tcl in `make` from build/lef, cells/*.cdl and the typical Liberty; `make views` copies it here. -->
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
let it through.

| Cell | Arc | Rise (ns) | Fall (ns) |
|---|---|---|---|
| hv_inv_1 | A to Y | 0.1293 | 0.1267 |
| hv_nand2_1 | A to Y | 0.1334 | 0.1742 |
| hv_nand2_1 | B to Y | 0.1439 | 0.1637 |
| hv_aoi21_1 | A1 to Y | 0.1971 | 0.2148 |
| hv_aoi21_1 | A2 to Y | 0.2167 | 0.2070 |
| hv_aoi21_1 | B1 to Y | 0.2116 | 0.1365 |
| hv_buf_2 | A to X | 0.2057 | 0.2140 |

Input capacitance is the charge the input draws over a 0.2 ns ramp, over the swing, the
mean of rise and fall, with the other inputs set so that the input's first arc passes and
10 fF on the output.

| Cell | Pin | Capacitance (fF) |
|---|---|---|
| hv_inv_1 | A | 6.25 |
| hv_nand2_1 | A | 6.52 |
| hv_nand2_1 | B | 6.08 |
| hv_aoi21_1 | A1 | 6.27 |
| hv_aoi21_1 | A2 | 6.11 |
| hv_aoi21_1 | B1 | 6.51 |
| hv_buf_2 | A | 6.58 |

Leakage is the supply current times VDD with the inputs held and the output open. The
Liberty's cell_leakage_power is the mean of the states.

| Cell | State | Leakage (pW) |
|---|---|---|
| hv_inv_1 | !A | 0.06275 |
| hv_inv_1 | A | 0.6249 |
| hv_inv_1 | mean | 0.3438 |
| hv_nand2_1 | !A&!B | 0.02276 |
| hv_nand2_1 | !A&B | 0.06275 |
| hv_nand2_1 | A&!B | 0.05661 |
| hv_nand2_1 | A&B | 1.248 |
| hv_nand2_1 | mean | 0.3475 |
| hv_aoi21_1 | !A1&!A2&!B1 | 0.07338 |
| hv_aoi21_1 | !A1&!A2&B1 | 0.6249 |
| hv_aoi21_1 | !A1&A2&!B1 | 0.1133 |
| hv_aoi21_1 | !A1&A2&B1 | 0.6249 |
| hv_aoi21_1 | A1&!A2&!B1 | 0.1072 |
| hv_aoi21_1 | A1&!A2&B1 | 0.6249 |
| hv_aoi21_1 | A1&A2&!B1 | 0.5499 |
| hv_aoi21_1 | A1&A2&B1 | 0.5104 |
| hv_aoi21_1 | mean | 0.4036 |
| hv_buf_2 | !A | 1.311 |
| hv_buf_2 | A | 0.7382 |
| hv_buf_2 | mean | 1.024 |
| hv_tiehi | any | 0 |
| hv_tielo | any | 0 |

The flip-flop is not in the Liberty yet; it is characterised together with its constraints.

## Flip-flop

hv_dfrbp_1 is 38 sites, 18.24 um by 5.04 um, or 91.93 um2. The aim was 85 um2 or less; doc/dfrbp_layout.md, "Area", says what holds it larger.

Its function bench (char/benches/hv_dfrbp_1_function.sp) clocks a sequence of captures,
holds and resets through the netlist that `signoff extract` writes from the layout. The figures
below are from `make function-extracted` at typ_3p30V_25C, with 5 fF on Q and Q_N and 0.2 ns
input ramps, measured between the 50 % points of the two edges.

| Figure | Value (ns) |
|---|---|
| Clock to Q, Q rising | 0.741 |
| Clock to Q, Q falling | 0.634 |
| RESET_B to Q, CLK high | 0.532 |
| RESET_B to Q, CLK low | 0.544 |
