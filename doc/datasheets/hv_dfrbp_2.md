<!-- hv_dfrbp_2: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_dfrbp_2

hv_dfrbp_2 is a D flip-flop that takes D at the rising edge of CLK, with an active-low reset RESET_B and an inverted output Q_N. It is 42 sites wide on the zeox_hv row, and its outputs Q and Q_N drive up to 200 fF each.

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
| CLK | input | signal | 4.44 | 4.30 |
| RESET_B | input | signal | 10.84 | 10.56 |
| Q | output | signal | - | - |
| Q_N | output | signal | - | - |
| VDD | inout | power | - | - |
| VSS | inout | ground | - | - |

The capacitance of an input is the Liberty's `capacitance`, the mean of its rise and fall figures.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 42 | 20.16 | 5.04 | 101.61 | 32 | 30.50 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_dfrbp_2.cdl, and the gate width adds W over every finger.

## Delay and transition

Each arc is read at three points of its tables: the first point of both axes, the reference point of 0.2 ns and 10 fF, and the last point of both axes. Delays run between the 50 % points of input and output, transitions from 20 to 80 % of the swing, and rise and fall name the output's edge. A dash marks a table that the arc does not have.

| Arc | Corner | Input transition (ns) | Load (fF) | Rise delay (ns) | Fall delay (ns) | Rise transition (ns) | Fall transition (ns) |
|---|---|---|---|---|---|---|---|
| CLK rising to Q | typ_3p30V_25C | 0.02 | 2 | 0.7399 | 0.6387 | 0.1049 | 0.0915 |
| CLK rising to Q | typ_3p30V_25C | 0.2 | 10 | 0.8442 | 0.7398 | 0.1495 | 0.1355 |
| CLK rising to Q | typ_3p30V_25C | 2 | 200 | 1.7532 | 1.6520 | 0.7710 | 0.7500 |
| CLK rising to Q | slow_3p00V_125C | 0.02 | 2 | 1.1428 | 1.0149 | 0.1643 | 0.1440 |
| CLK rising to Q | slow_3p00V_125C | 0.2 | 10 | 1.2852 | 1.1521 | 0.2340 | 0.2138 |
| CLK rising to Q | slow_3p00V_125C | 2 | 200 | 2.6850 | 2.5418 | 1.2078 | 1.1857 |
| RESET_B to Q, clear | typ_3p30V_25C | 0.02 | 2 | - | 0.5726 | - | 0.1048 |
| RESET_B to Q, clear | typ_3p30V_25C | 0.2 | 10 | - | 0.6629 | - | 0.1481 |
| RESET_B to Q, clear | typ_3p30V_25C | 2 | 200 | - | 1.7116 | - | 0.7359 |
| RESET_B to Q, clear | slow_3p00V_125C | 0.02 | 2 | - | 0.8850 | - | 0.1576 |
| RESET_B to Q, clear | slow_3p00V_125C | 0.2 | 10 | - | 1.0139 | - | 0.2274 |
| RESET_B to Q, clear | slow_3p00V_125C | 2 | 200 | - | 2.4326 | - | 1.1503 |
| CLK rising to Q_N | typ_3p30V_25C | 0.02 | 2 | 0.8779 | 0.9956 | 0.0553 | 0.0535 |
| CLK rising to Q_N | typ_3p30V_25C | 0.2 | 10 | 0.9557 | 1.0705 | 0.0853 | 0.0860 |
| CLK rising to Q_N | typ_3p30V_25C | 2 | 200 | 1.6990 | 1.8351 | 0.6603 | 0.6789 |
| CLK rising to Q_N | slow_3p00V_125C | 0.02 | 2 | 1.3806 | 1.5510 | 0.0854 | 0.0792 |
| CLK rising to Q_N | slow_3p00V_125C | 0.2 | 10 | 1.4790 | 1.6451 | 0.1328 | 0.1307 |
| CLK rising to Q_N | slow_3p00V_125C | 2 | 200 | 2.6009 | 2.8029 | 1.0342 | 1.0674 |
| RESET_B to Q_N, preset | typ_3p30V_25C | 0.02 | 2 | 0.8120 | - | 0.0533 | - |
| RESET_B to Q_N, preset | typ_3p30V_25C | 0.2 | 10 | 0.8733 | - | 0.0822 | - |
| RESET_B to Q_N, preset | typ_3p30V_25C | 2 | 200 | 1.7865 | - | 0.6602 | - |
| RESET_B to Q_N, preset | slow_3p00V_125C | 0.02 | 2 | 1.2477 | - | 0.0802 | - |
| RESET_B to Q_N, preset | slow_3p00V_125C | 0.2 | 10 | 1.3309 | - | 0.1271 | - |
| RESET_B to Q_N, preset | slow_3p00V_125C | 2 | 200 | 2.5316 | - | 1.0341 | - |

## Constraints

Each constraint is read at the first point of both transitions, at 0.2 ns on both pins, and at the last point of both. Rise and fall name the edge of the constrained pin. A dash marks an edge that the Liberty does not constrain.

| Constraint | Corner | Related transition (ns) | Constrained transition (ns) | Rise (ns) | Fall (ns) |
|---|---|---|---|---|---|
| Setup, D to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | -0.0115 | 0.0425 |
| Setup, D to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | -0.0265 | 0.0380 |
| Setup, D to CLK rising | typ_3p30V_25C | 2 | 2 | 0.1395 | 0.3685 |
| Setup, D to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | 0.0060 | 0.0800 |
| Setup, D to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | -0.0210 | 0.0660 |
| Setup, D to CLK rising | slow_3p00V_125C | 2 | 2 | 0.1180 | 0.3310 |
| Hold, D to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | 0.1935 | 0.0070 |
| Hold, D to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | 0.2010 | 0.0160 |
| Hold, D to CLK rising | typ_3p30V_25C | 2 | 2 | 0.2850 | -0.1225 |
| Hold, D to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | 0.2970 | 0.0000 |
| Hold, D to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | 0.2990 | 0.0195 |
| Hold, D to CLK rising | slow_3p00V_125C | 2 | 2 | 0.4260 | -0.0720 |
| Recovery, RESET_B to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | -0.1000 | - |
| Recovery, RESET_B to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | -0.1355 | - |
| Recovery, RESET_B to CLK rising | typ_3p30V_25C | 2 | 2 | -0.0950 | - |
| Recovery, RESET_B to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | -0.1345 | - |
| Recovery, RESET_B to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | -0.1755 | - |
| Recovery, RESET_B to CLK rising | slow_3p00V_125C | 2 | 2 | -0.2115 | - |
| Removal, RESET_B to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | 0.1900 | - |
| Removal, RESET_B to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | 0.2240 | - |
| Removal, RESET_B to CLK rising | typ_3p30V_25C | 2 | 2 | 0.1975 | - |
| Removal, RESET_B to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | 0.2945 | - |
| Removal, RESET_B to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | 0.3335 | - |
| Removal, RESET_B to CLK rising | slow_3p00V_125C | 2 | 2 | 0.3700 | - |

## Minimum pulse widths

Each pulse width is read at the first point, at 0.2 ns and at the last point of the pin's own transition. High is the Liberty's rise_constraint and low its fall_constraint. A dash marks a pulse that the Liberty does not constrain.

| Pin | Corner | Transition (ns) | High (ns) | Low (ns) |
|---|---|---|---|---|
| CLK | typ_3p30V_25C | 0.02 | 0.5555 | 0.3810 |
| CLK | typ_3p30V_25C | 0.2 | 0.5510 | 0.4260 |
| CLK | typ_3p30V_25C | 2 | 0.8180 | 1.0450 |
| CLK | slow_3p00V_125C | 0.02 | 0.8650 | 0.6125 |
| CLK | slow_3p00V_125C | 0.2 | 0.8670 | 0.6340 |
| CLK | slow_3p00V_125C | 2 | 1.2320 | 1.2640 |
| RESET_B | typ_3p30V_25C | 0.02 | - | 0.6035 |
| RESET_B | typ_3p30V_25C | 0.2 | - | 0.6610 |
| RESET_B | typ_3p30V_25C | 2 | - | 1.2705 |
| RESET_B | slow_3p00V_125C | 0.02 | - | 0.9085 |
| RESET_B | slow_3p00V_125C | 0.2 | - | 0.9675 |
| RESET_B | slow_3p00V_125C | 2 | - | 1.5580 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open. A state of the flip-flop also names its stored value Q.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) |
|---|---|---|
| `!D&!CLK&!RESET_B&!Q` | 2.671 | 443.6 |
| `!D&CLK&!RESET_B&!Q` | 3.104 | 462.1 |
| `D&!CLK&!RESET_B&!Q` | 2.457 | 378.3 |
| `D&CLK&!RESET_B&!Q` | 2.933 | 444.3 |
| `!D&!CLK&RESET_B&!Q` | 2.716 | 450.7 |
| `!D&!CLK&RESET_B&Q` | 2.760 | 536.3 |
| `!D&CLK&RESET_B&!Q` | 3.130 | 466.8 |
| `!D&CLK&RESET_B&Q` | 3.212 | 525.1 |
| `D&!CLK&RESET_B&!Q` | 3.494 | 539.4 |
| `D&!CLK&RESET_B&Q` | 3.180 | 543.3 |
| `D&CLK&RESET_B&!Q` | 2.959 | 449.0 |
| `D&CLK&RESET_B&Q` | 2.830 | 466.4 |
| mean (cell_leakage_power) | 2.954 | 475.4 |

## Layout

![hv_dfrbp_2](hv_dfrbp_2.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape, Metal1 obstructions in grey and the GatPoly shapes in pale pink.
