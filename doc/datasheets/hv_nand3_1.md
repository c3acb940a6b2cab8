<!-- hv_nand3_1: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_nand3_1

hv_nand3_1 is a three-input NAND gate. It is 8 sites wide on the zeox_hv row, and its output Y drives up to 33 fF.

## Function

| Output | Function |
|---|---|
| Y | `!(A & B & C)` |

## Corners

Each figure below is given at every corner of signoff/zeox.toml, read from the corner's Liberty (build/lib/zeox_hv_CORNER.lib). The process names the kit's section of cornerMOShv.lib (tt for mos_tt).

| Corner | Process | VDD (V) | Temperature (C) |
|---|---|---|---|
| typ_3p30V_25C | tt | 3.30 | 25 |
| slow_3p00V_125C | ss | 3.00 | 125 |
| fast_3p60V_m40C | ff | 3.60 | -40 |

## Pins

| Pin | Direction | Use | Capacitance, typ_3p30V_25C (fF) | Capacitance, slow_3p00V_125C (fF) | Capacitance, fast_3p60V_m40C (fF) |
|---|---|---|---|---|---|
| A | input | signal | 6.52 | 6.27 | 6.83 |
| B | input | signal | 6.38 | 6.13 | 6.69 |
| C | input | signal | 6.36 | 6.11 | 6.67 |
| Y | output | signal | - | - | - |
| VDD | inout | power | - | - | - |
| VSS | inout | ground | - | - | - |

The capacitance of an input is the Liberty's `capacitance`, the mean of its rise and fall figures.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 8 | 3.84 | 5.04 | 19.35 | 6 | 8.40 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_nand3_1.cdl, and the gate width adds W over every finger.

## Delay and transition

Each arc is read at three points of its tables: the first point of both axes, the reference point of 0.2 ns and 10 fF, and the last point of both axes. Delays run between the 50 % points of input and output, transitions from 20 to 80 % of the swing, and rise and fall name the output's edge.

| Arc | Corner | Input transition (ns) | Load (fF) | Rise delay (ns) | Fall delay (ns) | Rise transition (ns) | Fall transition (ns) |
|---|---|---|---|---|---|---|---|
| A to Y | typ_3p30V_25C | 0.02 | 0.33 | 0.0380 | 0.0768 | 0.0275 | 0.0749 |
| A to Y | typ_3p30V_25C | 0.2 | 10 | 0.1406 | 0.2274 | 0.1110 | 0.2294 |
| A to Y | typ_3p30V_25C | 2 | 33 | 0.5562 | 0.9451 | 0.6087 | 0.8120 |
| A to Y | slow_3p00V_125C | 0.02 | 0.33 | 0.0560 | 0.1325 | 0.0444 | 0.1281 |
| A to Y | slow_3p00V_125C | 0.2 | 10 | 0.1867 | 0.3524 | 0.1520 | 0.3808 |
| A to Y | slow_3p00V_125C | 2 | 33 | 0.7348 | 1.3263 | 0.7372 | 1.1526 |
| A to Y | fast_3p60V_m40C | 0.02 | 0.33 | 0.0281 | 0.0503 | 0.0184 | 0.0492 |
| A to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1092 | 0.1657 | 0.0902 | 0.1608 |
| A to Y | fast_3p60V_m40C | 2 | 33 | 0.4243 | 0.7315 | 0.5385 | 0.6385 |
| B to Y | typ_3p30V_25C | 0.02 | 0.33 | 0.0487 | 0.0969 | 0.0401 | 0.0752 |
| B to Y | typ_3p30V_25C | 0.2 | 10 | 0.1521 | 0.2312 | 0.1211 | 0.2315 |
| B to Y | typ_3p30V_25C | 2 | 33 | 0.5962 | 0.8302 | 0.6248 | 0.7860 |
| B to Y | slow_3p00V_125C | 0.02 | 0.33 | 0.0719 | 0.1637 | 0.0624 | 0.1283 |
| B to Y | slow_3p00V_125C | 0.2 | 10 | 0.2009 | 0.3715 | 0.1679 | 0.3817 |
| B to Y | slow_3p00V_125C | 2 | 33 | 0.7722 | 1.2072 | 0.7542 | 1.1309 |
| B to Y | fast_3p60V_m40C | 0.02 | 0.33 | 0.0355 | 0.0641 | 0.0281 | 0.0496 |
| B to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1195 | 0.1616 | 0.0987 | 0.1616 |
| B to Y | fast_3p60V_m40C | 2 | 33 | 0.4709 | 0.6220 | 0.5604 | 0.6279 |
| C to Y | typ_3p30V_25C | 0.02 | 0.33 | 0.0518 | 0.1070 | 0.0517 | 0.0752 |
| C to Y | typ_3p30V_25C | 0.2 | 10 | 0.1594 | 0.2293 | 0.1315 | 0.2293 |
| C to Y | typ_3p30V_25C | 2 | 33 | 0.6351 | 0.6960 | 0.6460 | 0.7757 |
| C to Y | slow_3p00V_125C | 0.02 | 0.33 | 0.0765 | 0.1781 | 0.0795 | 0.1283 |
| C to Y | slow_3p00V_125C | 0.2 | 10 | 0.2097 | 0.3812 | 0.1837 | 0.3814 |
| C to Y | slow_3p00V_125C | 2 | 33 | 0.8055 | 1.0765 | 0.7742 | 1.1181 |
| C to Y | fast_3p60V_m40C | 0.02 | 0.33 | 0.0377 | 0.0717 | 0.0363 | 0.0496 |
| C to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1267 | 0.1534 | 0.1075 | 0.1583 |
| C to Y | fast_3p60V_m40C | 2 | 33 | 0.5200 | 0.4860 | 0.5910 | 0.6333 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) | fast_3p60V_m40C (pW) |
|---|---|---|---|
| `!A&!B&!C` | 0.01892 | 2.063 | 0.005571 |
| `!A&!B&C` | 0.02274 | 3.209 | 0.007614 |
| `!A&B&!C` | 0.02294 | 3.232 | 0.007745 |
| `!A&B&C` | 0.06270 | 9.120 | 0.01435 |
| `A&!B&!C` | 0.02651 | 3.202 | 0.006884 |
| `A&!B&C` | 0.05659 | 8.001 | 0.01229 |
| `A&B&!C` | 0.06050 | 8.094 | 0.01262 |
| `A&B&C` | 1.873 | 293.7 | 11.77 |
| mean (cell_leakage_power) | 0.2680 | 41.33 | 1.480 |

## Layout

![hv_nand3_1](hv_nand3_1.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape and the GatPoly shapes in pale pink.
