<!-- hv_mux2_1: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_mux2_1

hv_mux2_1 is a two-input multiplexer, whose X is A1 while S is high and A0 while S is low. It is 16 sites wide on the zeox_hv row, and its output X drives up to 100 fF.

## Function

| Output | Function |
|---|---|
| X | `(A0 & !S) \| (A1 & S)` |

## Pins

| Pin | Direction | Use | Capacitance, typ_3p30V_25C (fF) | Capacitance, slow_3p00V_125C (fF) |
|---|---|---|---|---|
| A0 | input | signal | 6.50 | 6.24 |
| A1 | input | signal | 6.23 | 5.98 |
| S | input | signal | 13.13 | 12.63 |
| X | output | signal | - | - |
| VDD | inout | power | - | - |
| VSS | inout | ground | - | - |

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
| A1 to X | typ_3p30V_25C | 0.02 | 1 | 0.2428 | 0.2226 | 0.0502 | 0.0432 |
| A1 to X | typ_3p30V_25C | 0.2 | 10 | 0.3446 | 0.3174 | 0.1080 | 0.1032 |
| A1 to X | typ_3p30V_25C | 2 | 100 | 1.1138 | 0.9894 | 0.6796 | 0.7030 |
| A1 to X | slow_3p00V_125C | 0.02 | 1 | 0.3859 | 0.3454 | 0.0808 | 0.0680 |
| A1 to X | slow_3p00V_125C | 0.2 | 10 | 0.5222 | 0.4793 | 0.1708 | 0.1633 |
| A1 to X | slow_3p00V_125C | 2 | 100 | 1.6376 | 1.3995 | 1.0552 | 1.0894 |
| S to X when !A0&A1 | typ_3p30V_25C | 0.02 | 1 | 0.2024 | 0.2029 | 0.0469 | 0.0430 |
| S to X when !A0&A1 | typ_3p30V_25C | 0.2 | 10 | 0.2866 | 0.3026 | 0.1020 | 0.1030 |
| S to X when !A0&A1 | typ_3p30V_25C | 2 | 100 | 0.9083 | 1.0106 | 0.6846 | 0.7009 |
| S to X when !A0&A1 | slow_3p00V_125C | 0.02 | 1 | 0.3222 | 0.3163 | 0.0747 | 0.0678 |
| S to X when !A0&A1 | slow_3p00V_125C | 0.2 | 10 | 0.4451 | 0.4553 | 0.1608 | 0.1629 |
| S to X when !A0&A1 | slow_3p00V_125C | 2 | 100 | 1.3961 | 1.3989 | 1.0540 | 1.0883 |
| S to X when A0&!A1 | typ_3p30V_25C | 0.02 | 1 | 0.2247 | 0.2579 | 0.0393 | 0.0432 |
| S to X when A0&!A1 | typ_3p30V_25C | 0.2 | 10 | 0.3356 | 0.3657 | 0.0959 | 0.1030 |
| S to X when A0&!A1 | typ_3p30V_25C | 2 | 100 | 0.9821 | 0.9678 | 0.6655 | 0.6837 |
| S to X when A0&!A1 | slow_3p00V_125C | 0.02 | 1 | 0.3525 | 0.4011 | 0.0622 | 0.0680 |
| S to X when A0&!A1 | slow_3p00V_125C | 0.2 | 10 | 0.4986 | 0.5528 | 0.1510 | 0.1633 |
| S to X when A0&!A1 | slow_3p00V_125C | 2 | 100 | 1.3874 | 1.5142 | 1.0423 | 1.0770 |
| S to X | typ_3p30V_25C | 0.02 | 1 | 0.2247 | 0.2579 | 0.0469 | 0.0432 |
| S to X | typ_3p30V_25C | 0.2 | 10 | 0.3356 | 0.3657 | 0.1020 | 0.1030 |
| S to X | typ_3p30V_25C | 2 | 100 | 0.9821 | 1.0106 | 0.6846 | 0.7009 |
| S to X | slow_3p00V_125C | 0.02 | 1 | 0.3525 | 0.4011 | 0.0747 | 0.0680 |
| S to X | slow_3p00V_125C | 0.2 | 10 | 0.4986 | 0.5528 | 0.1608 | 0.1633 |
| S to X | slow_3p00V_125C | 2 | 100 | 1.3961 | 1.5142 | 1.0540 | 1.0883 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) |
|---|---|---|
| `!A0&!A1&!S` | 0.7610 | 119.6 |
| `!A0&!A1&S` | 1.323 | 209.0 |
| `!A0&A1&!S` | 0.7949 | 124.4 |
| `!A0&A1&S` | 1.246 | 400.9 |
| `A0&!A1&!S` | 1.373 | 213.5 |
| `A0&!A1&S` | 1.357 | 213.7 |
| `A0&A1&!S` | 1.373 | 213.5 |
| `A0&A1&S` | 1.594 | 400.1 |
| mean (cell_leakage_power) | 1.228 | 236.8 |

## Layout

![hv_mux2_1](hv_mux2_1.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape, Metal1 obstructions in grey and the GatPoly shapes in pale pink.
