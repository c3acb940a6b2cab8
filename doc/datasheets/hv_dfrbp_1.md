<!-- hv_dfrbp_1: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_dfrbp_1

hv_dfrbp_1 is a D flip-flop that takes D at the rising edge of CLK, with an active-low reset RESET_B and an inverted output Q_N. It is 38 sites wide on the zeox_hv row, and its outputs Q and Q_N drive up to 100 fF each.

## Function

| Output | Function |
|---|---|
| Q | `IQ` |
| Q_N | `IQN` |

The ff group holds the state IQ and its inverse IQN.

| Attribute | Value |
|---|---|
| next_state | `D` |
| clocked_on | `CLK` |
| clear | `!RESET_B` |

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
| D | input | signal | 14.02 | 13.78 | 14.56 |
| CLK | input | signal | 4.43 | 4.29 | 4.61 |
| RESET_B | input | signal | 10.83 | 10.56 | 11.22 |
| Q | output | signal | - | - | - |
| Q_N | output | signal | - | - | - |
| VDD | inout | power | - | - | - |
| VSS | inout | ground | - | - | - |

The capacitance of an input is the Liberty's `capacitance`, the mean of its rise and fall figures.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 38 | 18.24 | 5.04 | 91.93 | 28 | 24.90 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_dfrbp_1.cdl, and the gate width adds W over every finger.

## Delay and transition

Each arc is read at three points of its tables: the first point of both axes, the reference point of 0.2 ns and 10 fF, and the last point of both axes. Delays run between the 50 % points of input and output, transitions from 20 to 80 % of the swing, and rise and fall name the output's edge. A dash marks a table that the arc does not have.

| Arc | Corner | Input transition (ns) | Load (fF) | Rise delay (ns) | Fall delay (ns) | Rise transition (ns) | Fall transition (ns) |
|---|---|---|---|---|---|---|---|
| CLK rising to Q | typ_3p30V_25C | 0.02 | 1 | 0.6687 | 0.5635 | 0.0926 | 0.0800 |
| CLK rising to Q | typ_3p30V_25C | 0.2 | 10 | 0.8105 | 0.7010 | 0.1708 | 0.1566 |
| CLK rising to Q | typ_3p30V_25C | 2 | 100 | 1.6348 | 1.5288 | 0.7387 | 0.7258 |
| CLK rising to Q | slow_3p00V_125C | 0.02 | 1 | 1.0361 | 0.8866 | 0.1465 | 0.1267 |
| CLK rising to Q | slow_3p00V_125C | 0.2 | 10 | 1.2383 | 1.0808 | 0.2696 | 0.2490 |
| CLK rising to Q | slow_3p00V_125C | 2 | 100 | 2.5004 | 2.3368 | 1.1581 | 1.1465 |
| CLK rising to Q | fast_3p60V_m40C | 0.02 | 1 | 0.4681 | 0.3908 | 0.0661 | 0.0558 |
| CLK rising to Q | fast_3p60V_m40C | 0.2 | 10 | 0.5766 | 0.4952 | 0.1199 | 0.1086 |
| CLK rising to Q | fast_3p60V_m40C | 2 | 100 | 1.1375 | 1.0728 | 0.5076 | 0.5099 |
| RESET_B to Q, clear | typ_3p30V_25C | 0.02 | 1 | - | 0.4719 | - | 0.0928 |
| RESET_B to Q, clear | typ_3p30V_25C | 0.2 | 10 | - | 0.6050 | - | 0.1682 |
| RESET_B to Q, clear | typ_3p30V_25C | 2 | 100 | - | 1.5937 | - | 0.7153 |
| RESET_B to Q, clear | slow_3p00V_125C | 0.02 | 1 | - | 0.7418 | - | 0.1431 |
| RESET_B to Q, clear | slow_3p00V_125C | 0.2 | 10 | - | 0.9364 | - | 0.2633 |
| RESET_B to Q, clear | slow_3p00V_125C | 2 | 100 | - | 2.2592 | - | 1.1242 |
| RESET_B to Q, clear | fast_3p60V_m40C | 0.02 | 1 | - | 0.3267 | - | 0.0668 |
| RESET_B to Q, clear | fast_3p60V_m40C | 0.2 | 10 | - | 0.4287 | - | 0.1189 |
| RESET_B to Q, clear | fast_3p60V_m40C | 2 | 100 | - | 1.2252 | - | 0.5066 |
| CLK rising to Q_N | typ_3p30V_25C | 0.02 | 1 | 0.7191 | 0.8343 | 0.0478 | 0.0465 |
| CLK rising to Q_N | typ_3p30V_25C | 0.2 | 10 | 0.8224 | 0.9377 | 0.1006 | 0.1007 |
| CLK rising to Q_N | typ_3p30V_25C | 2 | 100 | 1.5361 | 1.6779 | 0.6621 | 0.6813 |
| CLK rising to Q_N | slow_3p00V_125C | 0.02 | 1 | 1.1236 | 1.3008 | 0.0751 | 0.0717 |
| CLK rising to Q_N | slow_3p00V_125C | 0.2 | 10 | 1.2639 | 1.4389 | 0.1586 | 0.1575 |
| CLK rising to Q_N | slow_3p00V_125C | 2 | 100 | 2.3367 | 2.5587 | 1.0376 | 1.0716 |
| CLK rising to Q_N | fast_3p60V_m40C | 0.02 | 1 | 0.5014 | 0.5833 | 0.0346 | 0.0338 |
| CLK rising to Q_N | fast_3p60V_m40C | 0.2 | 10 | 0.5823 | 0.6662 | 0.0696 | 0.0715 |
| CLK rising to Q_N | fast_3p60V_m40C | 2 | 100 | 1.0737 | 1.1823 | 0.4534 | 0.4802 |
| RESET_B to Q_N, preset | typ_3p30V_25C | 0.02 | 1 | 0.6293 | - | 0.0456 | - |
| RESET_B to Q_N, preset | typ_3p30V_25C | 0.2 | 10 | 0.7225 | - | 0.0984 | - |
| RESET_B to Q_N, preset | typ_3p30V_25C | 2 | 100 | 1.6237 | - | 0.6620 | - |
| RESET_B to Q_N, preset | slow_3p00V_125C | 0.02 | 1 | 0.9770 | - | 0.0718 | - |
| RESET_B to Q_N, preset | slow_3p00V_125C | 0.2 | 10 | 1.1130 | - | 0.1546 | - |
| RESET_B to Q_N, preset | slow_3p00V_125C | 2 | 100 | 2.2921 | - | 1.0376 | - |
| RESET_B to Q_N, preset | fast_3p60V_m40C | 0.02 | 1 | 0.4395 | - | 0.0320 | - |
| RESET_B to Q_N, preset | fast_3p60V_m40C | 0.2 | 10 | 0.5133 | - | 0.0679 | - |
| RESET_B to Q_N, preset | fast_3p60V_m40C | 2 | 100 | 1.2442 | - | 0.4535 | - |

## Constraints

Each constraint is read at the first point of both transitions, at 0.2 ns on both pins, and at the last point of both. Rise and fall name the edge of the constrained pin. A dash marks an edge that the Liberty does not constrain.

| Constraint | Corner | Related transition (ns) | Constrained transition (ns) | Rise (ns) | Fall (ns) |
|---|---|---|---|---|---|
| Setup, D to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | -0.0155 | 0.0515 |
| Setup, D to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | -0.0320 | 0.0445 |
| Setup, D to CLK rising | typ_3p30V_25C | 2 | 2 | 0.1270 | 0.3925 |
| Setup, D to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | -0.0010 | 0.1100 |
| Setup, D to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | -0.0295 | 0.0855 |
| Setup, D to CLK rising | slow_3p00V_125C | 2 | 2 | 0.1005 | 0.3615 |
| Setup, D to CLK rising | fast_3p60V_m40C | 0.02 | 0.02 | -0.0155 | 0.0235 |
| Setup, D to CLK rising | fast_3p60V_m40C | 0.2 | 0.2 | -0.0240 | 0.0285 |
| Setup, D to CLK rising | fast_3p60V_m40C | 2 | 2 | 0.1385 | 0.4030 |
| Hold, D to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | 0.1920 | 0.0050 |
| Hold, D to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | 0.2000 | 0.0125 |
| Hold, D to CLK rising | typ_3p30V_25C | 2 | 2 | 0.3010 | -0.1320 |
| Hold, D to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | 0.2950 | -0.0030 |
| Hold, D to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | 0.2980 | 0.0155 |
| Hold, D to CLK rising | slow_3p00V_125C | 2 | 2 | 0.4465 | -0.0860 |
| Hold, D to CLK rising | fast_3p60V_m40C | 0.02 | 0.02 | 0.1385 | 0.0100 |
| Hold, D to CLK rising | fast_3p60V_m40C | 0.2 | 0.2 | 0.1475 | 0.0100 |
| Hold, D to CLK rising | fast_3p60V_m40C | 2 | 2 | 0.2215 | -0.1640 |
| Recovery, RESET_B to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | -0.1090 | - |
| Recovery, RESET_B to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | -0.1450 | - |
| Recovery, RESET_B to CLK rising | typ_3p30V_25C | 2 | 2 | -0.1145 | - |
| Recovery, RESET_B to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | -0.1490 | - |
| Recovery, RESET_B to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | -0.1905 | - |
| Recovery, RESET_B to CLK rising | slow_3p00V_125C | 2 | 2 | -0.2335 | - |
| Recovery, RESET_B to CLK rising | fast_3p60V_m40C | 0.02 | 0.02 | -0.0790 | - |
| Recovery, RESET_B to CLK rising | fast_3p60V_m40C | 0.2 | 0.2 | -0.1090 | - |
| Recovery, RESET_B to CLK rising | fast_3p60V_m40C | 2 | 2 | -0.0230 | - |
| Removal, RESET_B to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | 0.2060 | - |
| Removal, RESET_B to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | 0.2420 | - |
| Removal, RESET_B to CLK rising | typ_3p30V_25C | 2 | 2 | 0.2325 | - |
| Removal, RESET_B to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | 0.3200 | - |
| Removal, RESET_B to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | 0.3595 | - |
| Removal, RESET_B to CLK rising | slow_3p00V_125C | 2 | 2 | 0.4185 | - |
| Removal, RESET_B to CLK rising | fast_3p60V_m40C | 0.02 | 0.02 | 0.1430 | - |
| Removal, RESET_B to CLK rising | fast_3p60V_m40C | 0.2 | 0.2 | 0.1715 | - |
| Removal, RESET_B to CLK rising | fast_3p60V_m40C | 2 | 2 | 0.1140 | - |

## Minimum pulse widths

Each pulse width is read at the first point, at 0.2 ns and at the last point of the pin's own transition. High is the Liberty's rise_constraint and low its fall_constraint. A dash marks a pulse that the Liberty does not constrain.

| Pin | Corner | Transition (ns) | High (ns) | Low (ns) |
|---|---|---|---|---|
| CLK | typ_3p30V_25C | 0.02 | 0.4645 | 0.3730 |
| CLK | typ_3p30V_25C | 0.2 | 0.4665 | 0.4215 |
| CLK | typ_3p30V_25C | 2 | 0.8035 | 1.0445 |
| CLK | slow_3p00V_125C | 0.02 | 0.7235 | 0.5990 |
| CLK | slow_3p00V_125C | 0.2 | 0.7295 | 0.6235 |
| CLK | slow_3p00V_125C | 2 | 1.2080 | 1.2625 |
| CLK | fast_3p60V_m40C | 0.02 | 0.3245 | 0.2550 |
| CLK | fast_3p60V_m40C | 0.2 | 0.3310 | 0.3225 |
| CLK | fast_3p60V_m40C | 2 | 0.5500 | 0.9180 |
| RESET_B | typ_3p30V_25C | 0.02 | - | 0.4545 |
| RESET_B | typ_3p30V_25C | 0.2 | - | 0.5145 |
| RESET_B | typ_3p30V_25C | 2 | - | 1.1680 |
| RESET_B | slow_3p00V_125C | 0.02 | - | 0.6885 |
| RESET_B | slow_3p00V_125C | 0.2 | - | 0.7465 |
| RESET_B | slow_3p00V_125C | 2 | - | 1.4265 |
| RESET_B | fast_3p60V_m40C | 0.02 | - | 0.3185 |
| RESET_B | fast_3p60V_m40C | 0.2 | - | 0.3815 |
| RESET_B | fast_3p60V_m40C | 2 | - | 1.0035 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open. A state of the flip-flop also names its stored value Q.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) | fast_3p60V_m40C (pW) |
|---|---|---|---|
| `!D&!CLK&!RESET_B&!Q` | 1.997 | 338.0 | 11.83 |
| `!D&CLK&!RESET_B&!Q` | 2.431 | 356.5 | 15.73 |
| `D&!CLK&!RESET_B&!Q` | 1.782 | 272.8 | 9.868 |
| `D&CLK&!RESET_B&!Q` | 2.260 | 338.7 | 13.78 |
| `!D&!CLK&RESET_B&!Q` | 2.042 | 345.1 | 11.84 |
| `!D&!CLK&RESET_B&Q` | 2.086 | 430.7 | 10.21 |
| `!D&CLK&RESET_B&!Q` | 2.457 | 361.2 | 15.74 |
| `!D&CLK&RESET_B&Q` | 2.538 | 419.5 | 13.84 |
| `D&!CLK&RESET_B&!Q` | 2.820 | 433.9 | 15.77 |
| `D&!CLK&RESET_B&Q` | 2.506 | 437.7 | 14.10 |
| `D&CLK&RESET_B&!Q` | 2.286 | 343.4 | 13.79 |
| `D&CLK&RESET_B&Q` | 2.156 | 360.8 | 11.86 |
| mean (cell_leakage_power) | 2.280 | 369.9 | 13.20 |

## Layout

![hv_dfrbp_1](hv_dfrbp_1.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape, Metal1 obstructions in grey and the GatPoly shapes in pale pink.
