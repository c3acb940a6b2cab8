<!-- hv_mux2_1: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_mux2_1

hv_mux2_1 is a two-input multiplexer, whose X is A1 while S is high and A0 while S is low. It is 16 sites wide on the zeox_hv row, and its output X drives up to 100 fF.

## Function

| Output | Function |
|---|---|
| X | `(A0 & !S) \| (A1 & S)` |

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
| A0 | input | signal | 6.50 | 6.24 | 6.80 |
| A1 | input | signal | 6.23 | 5.98 | 6.54 |
| S | input | signal | 13.13 | 12.63 | 13.75 |
| X | output | signal | - | - | - |
| VDD | inout | power | - | - | - |
| VSS | inout | ground | - | - | - |

The capacitance of an input is the Liberty's `capacitance`, the mean of its rise and fall figures.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 16 | 7.68 | 5.04 | 38.71 | 12 | 16.80 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_mux2_1.cdl, and the gate width adds W over every finger.

## Delay and transition

Each arc is read at three points of its tables: the first point of both axes, the reference point of 0.2 ns and 10 fF, and the last point of both axes. Delays run between the 50 % points of input and output, transitions from 20 to 80 % of the swing, and rise and fall name the output's edge.

| Arc | Corner | Input transition (ns) | Load (fF) | Rise delay (ns) | Fall delay (ns) | Rise transition (ns) | Fall transition (ns) |
|---|---|---|---|---|---|---|---|
| A0 to X | typ_3p30V_25C | 0.02 | 1 | 0.1623 | 0.1877 | 0.0444 | 0.0431 |
| A0 to X | typ_3p30V_25C | 0.2 | 10 | 0.2683 | 0.3006 | 0.1029 | 0.1030 |
| A0 to X | typ_3p30V_25C | 2 | 100 | 0.9220 | 1.1013 | 0.6818 | 0.6955 |
| A0 to X | slow_3p00V_125C | 0.02 | 1 | 0.2522 | 0.2914 | 0.0710 | 0.0679 |
| A0 to X | slow_3p00V_125C | 0.2 | 10 | 0.3967 | 0.4372 | 0.1618 | 0.1630 |
| A0 to X | slow_3p00V_125C | 2 | 100 | 1.3995 | 1.5140 | 1.0556 | 1.0889 |
| A0 to X | fast_3p60V_m40C | 0.02 | 1 | 0.1152 | 0.1310 | 0.0308 | 0.0304 |
| A0 to X | fast_3p60V_m40C | 0.2 | 10 | 0.1969 | 0.2272 | 0.0722 | 0.0730 |
| A0 to X | fast_3p60V_m40C | 2 | 100 | 0.6436 | 0.8841 | 0.4805 | 0.5004 |
| A1 to X | typ_3p30V_25C | 0.02 | 1 | 0.2428 | 0.2225 | 0.0502 | 0.0432 |
| A1 to X | typ_3p30V_25C | 0.2 | 10 | 0.3446 | 0.3173 | 0.1080 | 0.1032 |
| A1 to X | typ_3p30V_25C | 2 | 100 | 1.1138 | 0.9894 | 0.6796 | 0.7030 |
| A1 to X | slow_3p00V_125C | 0.02 | 1 | 0.3859 | 0.3451 | 0.0808 | 0.0680 |
| A1 to X | slow_3p00V_125C | 0.2 | 10 | 0.5222 | 0.4789 | 0.1708 | 0.1633 |
| A1 to X | slow_3p00V_125C | 2 | 100 | 1.6376 | 1.3995 | 1.0552 | 1.0894 |
| A1 to X | fast_3p60V_m40C | 0.02 | 1 | 0.1702 | 0.1557 | 0.0351 | 0.0305 |
| A1 to X | fast_3p60V_m40C | 0.2 | 10 | 0.2523 | 0.2296 | 0.0747 | 0.0733 |
| A1 to X | fast_3p60V_m40C | 2 | 100 | 0.8161 | 0.7634 | 0.4762 | 0.5107 |
| S to X when !A0&A1 | typ_3p30V_25C | 0.02 | 1 | 0.2024 | 0.2028 | 0.0469 | 0.0430 |
| S to X when !A0&A1 | typ_3p30V_25C | 0.2 | 10 | 0.2866 | 0.3025 | 0.1020 | 0.1030 |
| S to X when !A0&A1 | typ_3p30V_25C | 2 | 100 | 0.9083 | 1.0106 | 0.6846 | 0.7009 |
| S to X when !A0&A1 | slow_3p00V_125C | 0.02 | 1 | 0.3222 | 0.3160 | 0.0747 | 0.0678 |
| S to X when !A0&A1 | slow_3p00V_125C | 0.2 | 10 | 0.4451 | 0.4549 | 0.1608 | 0.1629 |
| S to X when !A0&A1 | slow_3p00V_125C | 2 | 100 | 1.3961 | 1.3989 | 1.0540 | 1.0883 |
| S to X when !A0&A1 | fast_3p60V_m40C | 0.02 | 1 | 0.1409 | 0.1417 | 0.0333 | 0.0304 |
| S to X when !A0&A1 | fast_3p60V_m40C | 0.2 | 10 | 0.2030 | 0.2197 | 0.0711 | 0.0733 |
| S to X when !A0&A1 | fast_3p60V_m40C | 2 | 100 | 0.6236 | 0.8068 | 0.4872 | 0.5100 |
| S to X when A0&!A1 | typ_3p30V_25C | 0.02 | 1 | 0.2246 | 0.2579 | 0.0393 | 0.0432 |
| S to X when A0&!A1 | typ_3p30V_25C | 0.2 | 10 | 0.3355 | 0.3657 | 0.0959 | 0.1030 |
| S to X when A0&!A1 | typ_3p30V_25C | 2 | 100 | 0.9821 | 0.9678 | 0.6655 | 0.6837 |
| S to X when A0&!A1 | slow_3p00V_125C | 0.02 | 1 | 0.3524 | 0.4011 | 0.0622 | 0.0680 |
| S to X when A0&!A1 | slow_3p00V_125C | 0.2 | 10 | 0.4985 | 0.5528 | 0.1510 | 0.1633 |
| S to X when A0&!A1 | slow_3p00V_125C | 2 | 100 | 1.3873 | 1.5142 | 1.0423 | 1.0770 |
| S to X when A0&!A1 | fast_3p60V_m40C | 0.02 | 1 | 0.1575 | 0.1808 | 0.0272 | 0.0307 |
| S to X when A0&!A1 | fast_3p60V_m40C | 0.2 | 10 | 0.2465 | 0.2607 | 0.0660 | 0.0723 |
| S to X when A0&!A1 | fast_3p60V_m40C | 2 | 100 | 0.7556 | 0.6665 | 0.4559 | 0.4816 |
| S to X | typ_3p30V_25C | 0.02 | 1 | 0.2246 | 0.2579 | 0.0469 | 0.0432 |
| S to X | typ_3p30V_25C | 0.2 | 10 | 0.3355 | 0.3657 | 0.1020 | 0.1030 |
| S to X | typ_3p30V_25C | 2 | 100 | 0.9821 | 1.0106 | 0.6846 | 0.7009 |
| S to X | slow_3p00V_125C | 0.02 | 1 | 0.3524 | 0.4011 | 0.0747 | 0.0680 |
| S to X | slow_3p00V_125C | 0.2 | 10 | 0.4985 | 0.5528 | 0.1608 | 0.1633 |
| S to X | slow_3p00V_125C | 2 | 100 | 1.3961 | 1.5142 | 1.0540 | 1.0883 |
| S to X | fast_3p60V_m40C | 0.02 | 1 | 0.1575 | 0.1808 | 0.0333 | 0.0307 |
| S to X | fast_3p60V_m40C | 0.2 | 10 | 0.2465 | 0.2607 | 0.0711 | 0.0733 |
| S to X | fast_3p60V_m40C | 2 | 100 | 0.7556 | 0.8068 | 0.4872 | 0.5100 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) | fast_3p60V_m40C (pW) |
|---|---|---|---|
| `!A0&!A1&!S` | 0.7610 | 119.6 | 3.959 |
| `!A0&!A1&S` | 1.323 | 209.0 | 7.867 |
| `!A0&A1&!S` | 0.7948 | 124.4 | 3.963 |
| `!A0&A1&S` | 1.246 | 400.9 | 4.576 |
| `A0&!A1&!S` | 1.373 | 213.5 | 7.875 |
| `A0&!A1&S` | 1.357 | 213.7 | 7.872 |
| `A0&A1&!S` | 1.373 | 213.5 | 7.875 |
| `A0&A1&S` | 1.594 | 400.1 | 8.731 |
| mean (cell_leakage_power) | 1.228 | 236.8 | 6.590 |

## Layout

![hv_mux2_1](hv_mux2_1.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape, Metal1 obstructions in grey and the GatPoly shapes in pale pink.
