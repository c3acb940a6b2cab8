<!-- hv_nand2_1: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_nand2_1

hv_nand2_1 is a two-input NAND gate. It is 6 sites wide on the zeox_hv row, and its output Y drives up to 50 fF.

## Function

| Output | Function |
|---|---|
| Y | `!(A & B)` |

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
| A | input | signal | 6.52 | 6.26 | 6.82 |
| B | input | signal | 6.08 | 5.83 | 6.39 |
| Y | output | signal | - | - | - |
| VDD | inout | power | - | - | - |
| VSS | inout | ground | - | - | - |

The capacitance of an input is the Liberty's `capacitance`, the mean of its rise and fall figures.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 6 | 2.88 | 5.04 | 14.52 | 4 | 5.60 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_nand2_1.cdl, and the gate width adds W over every finger.

## Delay and transition

Each arc is read at three points of its tables: the first point of both axes, the reference point of 0.2 ns and 10 fF, and the last point of both axes. Delays run between the 50 % points of input and output, transitions from 20 to 80 % of the swing, and rise and fall name the output's edge.

| Arc | Corner | Input transition (ns) | Load (fF) | Rise delay (ns) | Fall delay (ns) | Rise transition (ns) | Fall transition (ns) |
|---|---|---|---|---|---|---|---|
| A to Y | typ_3p30V_25C | 0.02 | 0.5 | 0.0314 | 0.0487 | 0.0201 | 0.0354 |
| A to Y | typ_3p30V_25C | 0.2 | 10 | 0.1334 | 0.1742 | 0.1047 | 0.1519 |
| A to Y | typ_3p30V_25C | 2 | 50 | 0.7301 | 0.9426 | 0.6935 | 0.8494 |
| A to Y | slow_3p00V_125C | 0.02 | 0.5 | 0.0456 | 0.0797 | 0.0319 | 0.0596 |
| A to Y | slow_3p00V_125C | 0.2 | 10 | 0.1755 | 0.2539 | 0.1398 | 0.2344 |
| A to Y | slow_3p00V_125C | 2 | 50 | 0.9382 | 1.3311 | 0.8653 | 1.1584 |
| A to Y | fast_3p60V_m40C | 0.02 | 0.5 | 0.0235 | 0.0336 | 0.0138 | 0.0237 |
| A to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1048 | 0.1300 | 0.0865 | 0.1156 |
| A to Y | fast_3p60V_m40C | 2 | 50 | 0.5862 | 0.7133 | 0.5970 | 0.6859 |
| B to Y | typ_3p30V_25C | 0.02 | 0.5 | 0.0399 | 0.0577 | 0.0326 | 0.0355 |
| B to Y | typ_3p30V_25C | 0.2 | 10 | 0.1439 | 0.1637 | 0.1149 | 0.1503 |
| B to Y | typ_3p30V_25C | 2 | 50 | 0.7662 | 0.7742 | 0.7028 | 0.8040 |
| B to Y | slow_3p00V_125C | 0.02 | 0.5 | 0.0584 | 0.0922 | 0.0499 | 0.0595 |
| B to Y | slow_3p00V_125C | 0.2 | 10 | 0.1872 | 0.2519 | 0.1562 | 0.2353 |
| B to Y | slow_3p00V_125C | 2 | 50 | 0.9685 | 1.1533 | 0.8781 | 1.1242 |
| B to Y | fast_3p60V_m40C | 0.02 | 0.5 | 0.0295 | 0.0400 | 0.0231 | 0.0237 |
| B to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1148 | 0.1161 | 0.0951 | 0.1122 |
| B to Y | fast_3p60V_m40C | 2 | 50 | 0.6340 | 0.5541 | 0.6086 | 0.6571 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) | fast_3p60V_m40C (pW) |
|---|---|---|---|
| `!A&!B` | 0.02274 | 3.209 | 0.007622 |
| `!A&B` | 0.06272 | 9.120 | 0.01435 |
| `A&!B` | 0.05658 | 8.001 | 0.01228 |
| `A&B` | 1.248 | 195.2 | 7.846 |
| mean (cell_leakage_power) | 0.3475 | 53.89 | 1.970 |

## Layout

![hv_nand2_1](hv_nand2_1.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape and the GatPoly shapes in pale pink.
