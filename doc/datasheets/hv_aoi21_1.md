<!-- hv_aoi21_1: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_aoi21_1

hv_aoi21_1 is an AND-OR-invert gate, whose Y is low when A1 and A2 are both high or B1 is high. It is 8 sites wide on the zeox_hv row, and its output Y drives up to 50 fF.

## Function

| Output | Function |
|---|---|
| Y | `!((A1 & A2) \| B1)` |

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
| A1 | input | signal | 6.27 | 6.01 | 6.57 |
| A2 | input | signal | 6.11 | 5.86 | 6.42 |
| B1 | input | signal | 6.51 | 6.25 | 6.81 |
| Y | output | signal | - | - | - |
| VDD | inout | power | - | - | - |
| VSS | inout | ground | - | - | - |

The capacitance of an input is the Liberty's `capacitance`, the mean of its rise and fall figures.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 8 | 3.84 | 5.04 | 19.35 | 6 | 8.40 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_aoi21_1.cdl, and the gate width adds W over every finger.

## Delay and transition

Each arc is read at three points of its tables: the first point of both axes, the reference point of 0.2 ns and 10 fF, and the last point of both axes. Delays run between the 50 % points of input and output, transitions from 20 to 80 % of the swing, and rise and fall name the output's edge.

| Arc | Corner | Input transition (ns) | Load (fF) | Rise delay (ns) | Fall delay (ns) | Rise transition (ns) | Fall transition (ns) |
|---|---|---|---|---|---|---|---|
| A1 to Y | typ_3p30V_25C | 0.02 | 0.5 | 0.0743 | 0.0912 | 0.0470 | 0.0755 |
| A1 to Y | typ_3p30V_25C | 0.2 | 10 | 0.1970 | 0.2148 | 0.1724 | 0.1869 |
| A1 to Y | typ_3p30V_25C | 2 | 50 | 0.8480 | 0.9780 | 0.8822 | 0.9064 |
| A1 to Y | slow_3p00V_125C | 0.02 | 0.5 | 0.1126 | 0.1497 | 0.0748 | 0.1240 |
| A1 to Y | slow_3p00V_125C | 0.2 | 10 | 0.2879 | 0.3244 | 0.2615 | 0.2987 |
| A1 to Y | slow_3p00V_125C | 2 | 50 | 1.1338 | 1.3960 | 1.1987 | 1.2187 |
| A1 to Y | fast_3p60V_m40C | 0.02 | 0.5 | 0.0528 | 0.0627 | 0.0321 | 0.0520 |
| A1 to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1445 | 0.1592 | 0.1263 | 0.1392 |
| A1 to Y | fast_3p60V_m40C | 2 | 50 | 0.6737 | 0.7260 | 0.7235 | 0.7539 |
| A2 to Y | typ_3p30V_25C | 0.02 | 0.5 | 0.0965 | 0.1016 | 0.0712 | 0.0755 |
| A2 to Y | typ_3p30V_25C | 0.2 | 10 | 0.2166 | 0.2070 | 0.1951 | 0.1870 |
| A2 to Y | typ_3p30V_25C | 2 | 50 | 0.8914 | 0.8035 | 0.9007 | 0.8616 |
| A2 to Y | slow_3p00V_125C | 0.02 | 0.5 | 0.1459 | 0.1643 | 0.1096 | 0.1240 |
| A2 to Y | slow_3p00V_125C | 0.2 | 10 | 0.3169 | 0.3260 | 0.2958 | 0.2987 |
| A2 to Y | slow_3p00V_125C | 2 | 50 | 1.1754 | 1.2167 | 1.2262 | 1.1876 |
| A2 to Y | fast_3p60V_m40C | 0.02 | 0.5 | 0.0687 | 0.0703 | 0.0502 | 0.0521 |
| A2 to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1598 | 0.1455 | 0.1423 | 0.1372 |
| A2 to Y | fast_3p60V_m40C | 2 | 50 | 0.7290 | 0.5588 | 0.7404 | 0.7251 |
| B1 to Y | typ_3p30V_25C | 0.02 | 0.5 | 0.0729 | 0.0372 | 0.0707 | 0.0333 |
| B1 to Y | typ_3p30V_25C | 0.2 | 10 | 0.2116 | 0.1365 | 0.1945 | 0.1180 |
| B1 to Y | typ_3p30V_25C | 2 | 50 | 1.1125 | 0.6695 | 0.9156 | 0.7335 |
| B1 to Y | slow_3p00V_125C | 0.02 | 0.5 | 0.1110 | 0.0539 | 0.1090 | 0.0515 |
| B1 to Y | slow_3p00V_125C | 0.2 | 10 | 0.2942 | 0.1889 | 0.2943 | 0.1595 |
| B1 to Y | slow_3p00V_125C | 2 | 50 | 1.4160 | 0.9823 | 1.2526 | 0.9031 |
| B1 to Y | fast_3p60V_m40C | 0.02 | 0.5 | 0.0514 | 0.0282 | 0.0499 | 0.0239 |
| B1 to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1670 | 0.1019 | 0.1426 | 0.1002 |
| B1 to Y | fast_3p60V_m40C | 2 | 50 | 0.9404 | 0.4620 | 0.7135 | 0.6467 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) | fast_3p60V_m40C (pW) |
|---|---|---|---|
| `!A1&!A2&!B1` | 0.07335 | 12.00 | 0.02096 |
| `!A1&!A2&B1` | 0.6249 | 98.48 | 3.923 |
| `!A1&A2&!B1` | 0.1133 | 17.91 | 0.02771 |
| `!A1&A2&B1` | 0.6249 | 98.47 | 3.923 |
| `A1&!A2&!B1` | 0.1072 | 16.80 | 0.02560 |
| `A1&!A2&B1` | 0.6249 | 98.47 | 3.923 |
| `A1&A2&!B1` | 0.5499 | 232.3 | 0.6121 |
| `A1&A2&B1` | 0.5104 | 75.19 | 3.918 |
| mean (cell_leakage_power) | 0.4036 | 81.20 | 2.047 |

## Layout

![hv_aoi21_1](hv_aoi21_1.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape, Metal1 obstructions in grey and the GatPoly shapes in pale pink.
