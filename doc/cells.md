<!-- Written by views/cells_report.tcl in `make` from build/lef and cells/*.cdl; `make views` copies it here. -->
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
