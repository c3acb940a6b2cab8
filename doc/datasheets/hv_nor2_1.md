<!-- hv_nor2_1: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_nor2_1

hv_nor2_1 is a two-input NOR gate. It is 6 sites wide on the zeox_hv row, and its output Y drives up to 50 fF.

## Function

| Output | Function |
|---|---|
| Y | `!(A \| B)` |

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
| A | input | signal | 6.12 | 5.86 | 6.42 |
| B | input | signal | 6.48 | 6.23 | 6.79 |
| Y | output | signal | - | - | - |
| VDD | inout | power | - | - | - |
| VSS | inout | ground | - | - | - |

The capacitance of an input is the Liberty's `capacitance`, the mean of its rise and fall figures.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 6 | 2.88 | 5.04 | 14.52 | 4 | 5.60 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_nor2_1.cdl, and the gate width adds W over every finger.

## Delay and transition

Each arc is read at three points of its tables: the first point of both axes, the reference point of 0.2 ns and 10 fF, and the last point of both axes. Delays run between the 50 % points of input and output, transitions from 20 to 80 % of the swing, and rise and fall name the output's edge.

| Arc | Corner | Input transition (ns) | Load (fF) | Rise delay (ns) | Fall delay (ns) | Rise transition (ns) | Fall transition (ns) |
|---|---|---|---|---|---|---|---|
| A to Y | typ_3p30V_25C | 0.02 | 0.5 | 0.0659 | 0.0516 | 0.0460 | 0.0377 |
| A to Y | typ_3p30V_25C | 0.2 | 10 | 0.1858 | 0.1520 | 0.1731 | 0.1190 |
| A to Y | typ_3p30V_25C | 2 | 50 | 0.8832 | 0.7078 | 0.8606 | 0.7300 |
| A to Y | slow_3p00V_125C | 0.02 | 0.5 | 0.1000 | 0.0780 | 0.0729 | 0.0595 |
| A to Y | slow_3p00V_125C | 0.2 | 10 | 0.2683 | 0.2101 | 0.2608 | 0.1641 |
| A to Y | slow_3p00V_125C | 2 | 50 | 1.1445 | 1.0274 | 1.1884 | 0.8965 |
| A to Y | fast_3p60V_m40C | 0.02 | 0.5 | 0.0470 | 0.0379 | 0.0314 | 0.0272 |
| A to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1391 | 0.1144 | 0.1267 | 0.1012 |
| A to Y | fast_3p60V_m40C | 2 | 50 | 0.7366 | 0.4977 | 0.6884 | 0.6535 |
| B to Y | typ_3p30V_25C | 0.02 | 0.5 | 0.0484 | 0.0349 | 0.0456 | 0.0186 |
| B to Y | typ_3p30V_25C | 0.2 | 10 | 0.1892 | 0.1321 | 0.1731 | 0.1029 |
| B to Y | typ_3p30V_25C | 2 | 50 | 1.0836 | 0.6497 | 0.8960 | 0.7117 |
| B to Y | slow_3p00V_125C | 0.02 | 0.5 | 0.0749 | 0.0513 | 0.0725 | 0.0297 |
| B to Y | slow_3p00V_125C | 0.2 | 10 | 0.2598 | 0.1851 | 0.2595 | 0.1368 |
| B to Y | slow_3p00V_125C | 2 | 50 | 1.3772 | 0.9712 | 1.2257 | 0.8768 |
| B to Y | fast_3p60V_m40C | 0.02 | 0.5 | 0.0339 | 0.0261 | 0.0311 | 0.0129 |
| B to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1500 | 0.0963 | 0.1278 | 0.0872 |
| B to Y | fast_3p60V_m40C | 2 | 50 | 0.9184 | 0.4298 | 0.6980 | 0.6276 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) | fast_3p60V_m40C (pW) |
|---|---|---|---|
| `!A&!B` | 0.1133 | 17.91 | 0.02770 |
| `!A&B` | 0.6249 | 98.48 | 3.923 |
| `A&!B` | 0.2796 | 146.9 | 0.3190 |
| `A&B` | 0.4613 | 64.61 | 3.916 |
| mean (cell_leakage_power) | 0.3698 | 81.97 | 2.046 |

## Layout

![hv_nor2_1](hv_nor2_1.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape and the GatPoly shapes in pale pink.
