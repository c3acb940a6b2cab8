<!-- hv_nand3_1: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_nand3_1

hv_nand3_1 is a three-input NAND gate. It is 8 sites wide on the zeox_hv row, and its output Y drives up to 33 fF.

## Function

| Output | Function |
|---|---|
| Y | `!(A & B & C)` |

## Pins

| Pin | Direction | Use | Capacitance, typ_3p30V_25C (fF) | Capacitance, slow_3p00V_125C (fF) |
|---|---|---|---|---|
| A | input | signal | 6.52 | 6.27 |
| B | input | signal | 6.38 | 6.13 |
| C | input | signal | 6.36 | 6.11 |
| Y | output | signal | - | - |
| VDD | inout | power | - | - |
| VSS | inout | ground | - | - |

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
| B to Y | typ_3p30V_25C | 0.02 | 0.33 | 0.0487 | 0.0969 | 0.0401 | 0.0752 |
| B to Y | typ_3p30V_25C | 0.2 | 10 | 0.1521 | 0.2312 | 0.1211 | 0.2315 |
| B to Y | typ_3p30V_25C | 2 | 33 | 0.5962 | 0.8302 | 0.6248 | 0.7860 |
| B to Y | slow_3p00V_125C | 0.02 | 0.33 | 0.0719 | 0.1637 | 0.0624 | 0.1283 |
| B to Y | slow_3p00V_125C | 0.2 | 10 | 0.2009 | 0.3715 | 0.1679 | 0.3817 |
| B to Y | slow_3p00V_125C | 2 | 33 | 0.7722 | 1.2072 | 0.7542 | 1.1309 |
| C to Y | typ_3p30V_25C | 0.02 | 0.33 | 0.0518 | 0.1070 | 0.0517 | 0.0752 |
| C to Y | typ_3p30V_25C | 0.2 | 10 | 0.1594 | 0.2293 | 0.1315 | 0.2293 |
| C to Y | typ_3p30V_25C | 2 | 33 | 0.6351 | 0.6960 | 0.6460 | 0.7757 |
| C to Y | slow_3p00V_125C | 0.02 | 0.33 | 0.0765 | 0.1781 | 0.0795 | 0.1283 |
| C to Y | slow_3p00V_125C | 0.2 | 10 | 0.2096 | 0.3812 | 0.1837 | 0.3814 |
| C to Y | slow_3p00V_125C | 2 | 33 | 0.8056 | 1.0765 | 0.7742 | 1.1181 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) |
|---|---|---|
| `!A&!B&!C` | 0.01896 | 2.063 |
| `!A&!B&C` | 0.02276 | 3.209 |
| `!A&B&!C` | 0.02297 | 3.232 |
| `!A&B&C` | 0.06272 | 9.120 |
| `A&!B&!C` | 0.02652 | 3.202 |
| `A&!B&C` | 0.05661 | 8.001 |
| `A&B&!C` | 0.06053 | 8.094 |
| `A&B&C` | 1.873 | 293.7 |
| mean (cell_leakage_power) | 0.2680 | 41.33 |

## Layout

![hv_nand3_1](hv_nand3_1.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape and the GatPoly shapes in pale pink.
