<!-- hv_oai21_1: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_oai21_1

hv_oai21_1 is an OR-AND-invert gate, whose Y is low when A1 or A2 is high and B1 is high. It is 8 sites wide on the zeox_hv row, and its output Y drives up to 50 fF.

## Function

| Output | Function |
|---|---|
| Y | `!((A1 \| A2) & B1)` |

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
| A1 | input | signal | 6.34 | 6.08 | 6.65 |
| A2 | input | signal | 6.23 | 5.97 | 6.54 |
| B1 | input | signal | 6.55 | 6.29 | 6.85 |
| Y | output | signal | - | - | - |
| VDD | inout | power | - | - | - |
| VSS | inout | ground | - | - | - |

The capacitance of an input is the Liberty's `capacitance`, the mean of its rise and fall figures.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 8 | 3.84 | 5.04 | 19.35 | 6 | 8.40 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_oai21_1.cdl, and the gate width adds W over every finger.

## Delay and transition

Each arc is read at three points of its tables: the first point of both axes, the reference point of 0.2 ns and 10 fF, and the last point of both axes. Delays run between the 50 % points of input and output, transitions from 20 to 80 % of the swing, and rise and fall name the output's edge.

| Arc | Corner | Input transition (ns) | Load (fF) | Rise delay (ns) | Fall delay (ns) | Rise transition (ns) | Fall transition (ns) |
|---|---|---|---|---|---|---|---|
| A1 to Y | typ_3p30V_25C | 0.02 | 0.5 | 0.0810 | 0.0672 | 0.0795 | 0.0360 |
| A1 to Y | typ_3p30V_25C | 0.2 | 10 | 0.2179 | 0.1763 | 0.2029 | 0.1487 |
| A1 to Y | typ_3p30V_25C | 2 | 50 | 1.1008 | 0.7349 | 0.9430 | 0.8268 |
| A1 to Y | slow_3p00V_125C | 0.02 | 0.5 | 0.1236 | 0.1059 | 0.1222 | 0.0604 |
| A1 to Y | slow_3p00V_125C | 0.2 | 10 | 0.3058 | 0.2750 | 0.3074 | 0.2348 |
| A1 to Y | slow_3p00V_125C | 2 | 50 | 1.4141 | 1.1390 | 1.2751 | 1.1357 |
| A1 to Y | fast_3p60V_m40C | 0.02 | 0.5 | 0.0568 | 0.0473 | 0.0561 | 0.0243 |
| A1 to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1698 | 0.1219 | 0.1493 | 0.1114 |
| A1 to Y | fast_3p60V_m40C | 2 | 50 | 0.9209 | 0.4850 | 0.7518 | 0.6909 |
| A2 to Y | typ_3p30V_25C | 0.02 | 0.5 | 0.0995 | 0.1022 | 0.0794 | 0.0689 |
| A2 to Y | typ_3p30V_25C | 0.2 | 10 | 0.2172 | 0.2081 | 0.2036 | 0.1798 |
| A2 to Y | typ_3p30V_25C | 2 | 50 | 0.8962 | 0.7996 | 0.9095 | 0.8544 |
| A2 to Y | slow_3p00V_125C | 0.02 | 0.5 | 0.1503 | 0.1636 | 0.1222 | 0.1124 |
| A2 to Y | slow_3p00V_125C | 0.2 | 10 | 0.3179 | 0.3272 | 0.3079 | 0.2869 |
| A2 to Y | slow_3p00V_125C | 2 | 50 | 1.1806 | 1.2112 | 1.2398 | 1.1753 |
| A2 to Y | fast_3p60V_m40C | 0.02 | 0.5 | 0.0707 | 0.0712 | 0.0561 | 0.0478 |
| A2 to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1609 | 0.1458 | 0.1486 | 0.1322 |
| A2 to Y | fast_3p60V_m40C | 2 | 50 | 0.7331 | 0.5562 | 0.7466 | 0.7207 |
| B1 to Y | typ_3p30V_25C | 0.02 | 0.5 | 0.0328 | 0.0860 | 0.0403 | 0.0689 |
| B1 to Y | typ_3p30V_25C | 0.2 | 10 | 0.1356 | 0.2112 | 0.1275 | 0.1797 |
| B1 to Y | typ_3p30V_25C | 2 | 50 | 0.7466 | 0.9937 | 0.7261 | 0.8731 |
| B1 to Y | slow_3p00V_125C | 0.02 | 0.5 | 0.0472 | 0.1400 | 0.0625 | 0.1124 |
| B1 to Y | slow_3p00V_125C | 0.2 | 10 | 0.1776 | 0.3161 | 0.1744 | 0.2867 |
| B1 to Y | slow_3p00V_125C | 2 | 50 | 0.9467 | 1.4020 | 0.9066 | 1.1935 |
| B1 to Y | fast_3p60V_m40C | 0.02 | 0.5 | 0.0249 | 0.0596 | 0.0284 | 0.0477 |
| B1 to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1073 | 0.1581 | 0.1052 | 0.1330 |
| B1 to Y | fast_3p60V_m40C | 2 | 50 | 0.6131 | 0.7525 | 0.6250 | 0.7039 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) | fast_3p60V_m40C (pW) |
|---|---|---|---|
| `!A1&!A2&!B1` | 0.03061 | 4.704 | 0.009760 |
| `!A1&!A2&B1` | 0.1031 | 15.68 | 0.02346 |
| `!A1&A2&!B1` | 0.06272 | 9.120 | 0.01437 |
| `!A1&A2&B1` | 0.9026 | 243.6 | 4.242 |
| `A1&!A2&!B1` | 0.06273 | 9.120 | 0.01438 |
| `A1&!A2&B1` | 1.248 | 195.2 | 7.846 |
| `A1&A2&!B1` | 0.06272 | 9.120 | 0.01437 |
| `A1&A2&B1` | 1.084 | 161.4 | 7.839 |
| mean (cell_leakage_power) | 0.4446 | 81.00 | 2.500 |

## Layout

![hv_oai21_1](hv_oai21_1.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape, Metal1 obstructions in grey and the GatPoly shapes in pale pink.
