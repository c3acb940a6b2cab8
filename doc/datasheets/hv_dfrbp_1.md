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

## Pins

| Pin | Direction | Use | Capacitance, typ_3p30V_25C (fF) | Capacitance, slow_3p00V_125C (fF) |
|---|---|---|---|---|
| D | input | signal | 14.02 | 13.78 |
| CLK | input | signal | 4.43 | 4.29 |
| RESET_B | input | signal | 10.83 | 10.56 |
| Q | output | signal | - | - |
| Q_N | output | signal | - | - |
| VDD | inout | power | - | - |
| VSS | inout | ground | - | - |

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
| CLK rising to Q | typ_3p30V_25C | 0.02 | 1 | 0.6688 | 0.5635 | 0.0947 | 0.0820 |
| CLK rising to Q | typ_3p30V_25C | 0.2 | 10 | 0.8107 | 0.7011 | 0.1716 | 0.1569 |
| CLK rising to Q | typ_3p30V_25C | 2 | 100 | 1.6350 | 1.5289 | 0.7389 | 0.7259 |
| CLK rising to Q | slow_3p00V_125C | 0.02 | 1 | 1.0359 | 0.8865 | 0.1477 | 0.1279 |
| CLK rising to Q | slow_3p00V_125C | 0.2 | 10 | 1.2383 | 1.0808 | 0.2701 | 0.2494 |
| CLK rising to Q | slow_3p00V_125C | 2 | 100 | 2.5005 | 2.3369 | 1.1582 | 1.1466 |
| RESET_B to Q, clear | typ_3p30V_25C | 0.02 | 1 | - | 0.4713 | - | 0.0952 |
| RESET_B to Q, clear | typ_3p30V_25C | 0.2 | 10 | - | 0.6047 | - | 0.1692 |
| RESET_B to Q, clear | typ_3p30V_25C | 2 | 100 | - | 1.5937 | - | 0.7155 |
| RESET_B to Q, clear | slow_3p00V_125C | 0.02 | 1 | - | 0.7413 | - | 0.1440 |
| RESET_B to Q, clear | slow_3p00V_125C | 0.2 | 10 | - | 0.9363 | - | 0.2637 |
| RESET_B to Q, clear | slow_3p00V_125C | 2 | 100 | - | 2.2593 | - | 1.1242 |
| CLK rising to Q_N | typ_3p30V_25C | 0.02 | 1 | 0.7189 | 0.8340 | 0.0508 | 0.0495 |
| CLK rising to Q_N | typ_3p30V_25C | 0.2 | 10 | 0.8227 | 0.9381 | 0.1017 | 0.1022 |
| CLK rising to Q_N | typ_3p30V_25C | 2 | 100 | 1.5364 | 1.6781 | 0.6622 | 0.6814 |
| CLK rising to Q_N | slow_3p00V_125C | 0.02 | 1 | 1.1233 | 1.3005 | 0.0771 | 0.0745 |
| CLK rising to Q_N | slow_3p00V_125C | 0.2 | 10 | 1.2640 | 1.4391 | 0.1596 | 0.1580 |
| CLK rising to Q_N | slow_3p00V_125C | 2 | 100 | 2.3368 | 2.5589 | 1.0377 | 1.0716 |
| RESET_B to Q_N, preset | typ_3p30V_25C | 0.02 | 1 | 0.6290 | - | 0.0499 | - |
| RESET_B to Q_N, preset | typ_3p30V_25C | 0.2 | 10 | 0.7227 | - | 0.0998 | - |
| RESET_B to Q_N, preset | typ_3p30V_25C | 2 | 100 | 1.6237 | - | 0.6621 | - |
| RESET_B to Q_N, preset | slow_3p00V_125C | 0.02 | 1 | 0.9765 | - | 0.0749 | - |
| RESET_B to Q_N, preset | slow_3p00V_125C | 0.2 | 10 | 1.1131 | - | 0.1554 | - |
| RESET_B to Q_N, preset | slow_3p00V_125C | 2 | 100 | 2.2922 | - | 1.0377 | - |

## Constraints

Each constraint is read at the first point of both transitions, at 0.2 ns on both pins, and at the last point of both. Rise and fall name the edge of the constrained pin. A dash marks an edge that the Liberty does not constrain.

| Constraint | Corner | Related transition (ns) | Constrained transition (ns) | Rise (ns) | Fall (ns) |
|---|---|---|---|---|---|
| Setup, D to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | -0.0155 | 0.0510 |
| Setup, D to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | -0.0320 | 0.0440 |
| Setup, D to CLK rising | typ_3p30V_25C | 2 | 2 | 0.1270 | 0.3925 |
| Setup, D to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | -0.0010 | 0.1025 |
| Setup, D to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | -0.0295 | 0.0830 |
| Setup, D to CLK rising | slow_3p00V_125C | 2 | 2 | 0.1005 | 0.3615 |
| Hold, D to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | 0.1920 | 0.0050 |
| Hold, D to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | 0.2000 | 0.0125 |
| Hold, D to CLK rising | typ_3p30V_25C | 2 | 2 | 0.3010 | -0.1320 |
| Hold, D to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | 0.2950 | -0.0030 |
| Hold, D to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | 0.2980 | 0.0155 |
| Hold, D to CLK rising | slow_3p00V_125C | 2 | 2 | 0.4465 | -0.0860 |
| Recovery, RESET_B to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | -0.1090 | - |
| Recovery, RESET_B to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | -0.1450 | - |
| Recovery, RESET_B to CLK rising | typ_3p30V_25C | 2 | 2 | -0.1145 | - |
| Recovery, RESET_B to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | -0.1490 | - |
| Recovery, RESET_B to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | -0.1905 | - |
| Recovery, RESET_B to CLK rising | slow_3p00V_125C | 2 | 2 | -0.2335 | - |
| Removal, RESET_B to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | 0.2060 | - |
| Removal, RESET_B to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | 0.2420 | - |
| Removal, RESET_B to CLK rising | typ_3p30V_25C | 2 | 2 | 0.2325 | - |
| Removal, RESET_B to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | 0.3200 | - |
| Removal, RESET_B to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | 0.3595 | - |
| Removal, RESET_B to CLK rising | slow_3p00V_125C | 2 | 2 | 0.4185 | - |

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
| RESET_B | typ_3p30V_25C | 0.02 | - | 0.4545 |
| RESET_B | typ_3p30V_25C | 0.2 | - | 0.5145 |
| RESET_B | typ_3p30V_25C | 2 | - | 1.1680 |
| RESET_B | slow_3p00V_125C | 0.02 | - | 0.6885 |
| RESET_B | slow_3p00V_125C | 0.2 | - | 0.7465 |
| RESET_B | slow_3p00V_125C | 2 | - | 1.4265 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open. A state of the flip-flop also names its stored value Q.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) |
|---|---|---|
| `!D&!CLK&!RESET_B&!Q` | 1.997 | 338.0 |
| `!D&CLK&!RESET_B&!Q` | 2.431 | 356.5 |
| `D&!CLK&!RESET_B&!Q` | 1.783 | 272.8 |
| `D&CLK&!RESET_B&!Q` | 2.260 | 338.7 |
| `!D&!CLK&RESET_B&!Q` | 2.043 | 345.1 |
| `!D&!CLK&RESET_B&Q` | 2.086 | 430.7 |
| `!D&CLK&RESET_B&!Q` | 2.457 | 361.2 |
| `!D&CLK&RESET_B&Q` | 2.538 | 419.5 |
| `D&!CLK&RESET_B&!Q` | 2.821 | 433.9 |
| `D&!CLK&RESET_B&Q` | 2.507 | 437.7 |
| `D&CLK&RESET_B&!Q` | 2.286 | 343.4 |
| `D&CLK&RESET_B&Q` | 2.156 | 360.8 |
| mean (cell_leakage_power) | 2.280 | 369.9 |

## Layout

![hv_dfrbp_1](hv_dfrbp_1.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape, Metal1 obstructions in grey and the GatPoly shapes in pale pink.
