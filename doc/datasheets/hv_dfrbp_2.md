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
| D | input | signal | 14.02 | 13.78 | 14.57 |
| CLK | input | signal | 4.44 | 4.30 | 4.61 |
| RESET_B | input | signal | 10.84 | 10.56 | 11.22 |
| Q | output | signal | - | - | - |
| Q_N | output | signal | - | - | - |
| VDD | inout | power | - | - | - |
| VSS | inout | ground | - | - | - |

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
| CLK rising to Q | typ_3p30V_25C | 0.02 | 2 | 0.7399 | 0.6389 | 0.1039 | 0.0902 |
| CLK rising to Q | typ_3p30V_25C | 0.2 | 10 | 0.8442 | 0.7398 | 0.1483 | 0.1345 |
| CLK rising to Q | typ_3p30V_25C | 2 | 200 | 1.7530 | 1.6519 | 0.7710 | 0.7499 |
| CLK rising to Q | slow_3p00V_125C | 0.02 | 2 | 1.1430 | 1.0151 | 0.1632 | 0.1426 |
| CLK rising to Q | slow_3p00V_125C | 0.2 | 10 | 1.2852 | 1.1522 | 0.2333 | 0.2131 |
| CLK rising to Q | slow_3p00V_125C | 2 | 200 | 2.6848 | 2.5417 | 1.2078 | 1.1856 |
| CLK rising to Q | fast_3p60V_m40C | 0.02 | 2 | 0.5196 | 0.4393 | 0.0751 | 0.0630 |
| CLK rising to Q | fast_3p60V_m40C | 0.2 | 10 | 0.6024 | 0.5183 | 0.1061 | 0.0935 |
| CLK rising to Q | fast_3p60V_m40C | 2 | 200 | 1.2204 | 1.1523 | 0.5305 | 0.5261 |
| RESET_B to Q, clear | typ_3p30V_25C | 0.02 | 2 | - | 0.5732 | - | 0.1024 |
| RESET_B to Q, clear | typ_3p30V_25C | 0.2 | 10 | - | 0.6631 | - | 0.1471 |
| RESET_B to Q, clear | typ_3p30V_25C | 2 | 200 | - | 1.7116 | - | 0.7357 |
| RESET_B to Q, clear | slow_3p00V_125C | 0.02 | 2 | - | 0.8853 | - | 0.1561 |
| RESET_B to Q, clear | slow_3p00V_125C | 0.2 | 10 | - | 1.0139 | - | 0.2265 |
| RESET_B to Q, clear | slow_3p00V_125C | 2 | 200 | - | 2.4325 | - | 1.1502 |
| RESET_B to Q, clear | fast_3p60V_m40C | 0.02 | 2 | - | 0.3981 | - | 0.0746 |
| RESET_B to Q, clear | fast_3p60V_m40C | 0.2 | 10 | - | 0.4651 | - | 0.1058 |
| RESET_B to Q, clear | fast_3p60V_m40C | 2 | 200 | - | 1.3110 | - | 0.5234 |
| CLK rising to Q_N | typ_3p30V_25C | 0.02 | 2 | 0.8783 | 0.9960 | 0.0533 | 0.0516 |
| CLK rising to Q_N | typ_3p30V_25C | 0.2 | 10 | 0.9557 | 1.0707 | 0.0837 | 0.0839 |
| CLK rising to Q_N | typ_3p30V_25C | 2 | 200 | 1.6988 | 1.8349 | 0.6602 | 0.6788 |
| CLK rising to Q_N | slow_3p00V_125C | 0.02 | 2 | 1.3809 | 1.5513 | 0.0830 | 0.0789 |
| CLK rising to Q_N | slow_3p00V_125C | 0.2 | 10 | 1.4791 | 1.6452 | 0.1315 | 0.1296 |
| CLK rising to Q_N | slow_3p00V_125C | 2 | 200 | 2.6008 | 2.8028 | 1.0341 | 1.0674 |
| CLK rising to Q_N | fast_3p60V_m40C | 0.02 | 2 | 0.6087 | 0.6978 | 0.0393 | 0.0382 |
| CLK rising to Q_N | fast_3p60V_m40C | 0.2 | 10 | 0.6726 | 0.7607 | 0.0584 | 0.0607 |
| CLK rising to Q_N | fast_3p60V_m40C | 2 | 200 | 1.1827 | 1.2922 | 0.4523 | 0.4786 |
| RESET_B to Q_N, preset | typ_3p30V_25C | 0.02 | 2 | 0.8126 | - | 0.0500 | - |
| RESET_B to Q_N, preset | typ_3p30V_25C | 0.2 | 10 | 0.8734 | - | 0.0796 | - |
| RESET_B to Q_N, preset | typ_3p30V_25C | 2 | 200 | 1.7864 | - | 0.6601 | - |
| RESET_B to Q_N, preset | slow_3p00V_125C | 0.02 | 2 | 1.2480 | - | 0.0784 | - |
| RESET_B to Q_N, preset | slow_3p00V_125C | 0.2 | 10 | 1.3310 | - | 0.1252 | - |
| RESET_B to Q_N, preset | slow_3p00V_125C | 2 | 200 | 2.5315 | - | 1.0340 | - |
| RESET_B to Q_N, preset | fast_3p60V_m40C | 0.02 | 2 | 0.5693 | - | 0.0357 | - |
| RESET_B to Q_N, preset | fast_3p60V_m40C | 0.2 | 10 | 0.6162 | - | 0.0555 | - |
| RESET_B to Q_N, preset | fast_3p60V_m40C | 2 | 200 | 1.3642 | - | 0.4524 | - |

## Constraints

Each constraint is read at the first point of both transitions, at 0.2 ns on both pins, and at the last point of both. Rise and fall name the edge of the constrained pin. A dash marks an edge that the Liberty does not constrain.

| Constraint | Corner | Related transition (ns) | Constrained transition (ns) | Rise (ns) | Fall (ns) |
|---|---|---|---|---|---|
| Setup, D to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | -0.0115 | 0.0435 |
| Setup, D to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | -0.0265 | 0.0385 |
| Setup, D to CLK rising | typ_3p30V_25C | 2 | 2 | 0.1395 | 0.3685 |
| Setup, D to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | 0.0060 | 0.0865 |
| Setup, D to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | -0.0210 | 0.0690 |
| Setup, D to CLK rising | slow_3p00V_125C | 2 | 2 | 0.1180 | 0.3315 |
| Setup, D to CLK rising | fast_3p60V_m40C | 0.02 | 0.02 | -0.0125 | 0.0220 |
| Setup, D to CLK rising | fast_3p60V_m40C | 0.2 | 0.2 | -0.0190 | 0.0270 |
| Setup, D to CLK rising | fast_3p60V_m40C | 2 | 2 | 0.1485 | 0.3860 |
| Hold, D to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | 0.1935 | 0.0070 |
| Hold, D to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | 0.2010 | 0.0160 |
| Hold, D to CLK rising | typ_3p30V_25C | 2 | 2 | 0.2850 | -0.1225 |
| Hold, D to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | 0.2970 | 0.0000 |
| Hold, D to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | 0.2990 | 0.0195 |
| Hold, D to CLK rising | slow_3p00V_125C | 2 | 2 | 0.4260 | -0.0720 |
| Hold, D to CLK rising | fast_3p60V_m40C | 0.02 | 0.02 | 0.1400 | 0.0125 |
| Hold, D to CLK rising | fast_3p60V_m40C | 0.2 | 0.2 | 0.1480 | 0.0135 |
| Hold, D to CLK rising | fast_3p60V_m40C | 2 | 2 | 0.2155 | -0.1565 |
| Recovery, RESET_B to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | -0.1000 | - |
| Recovery, RESET_B to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | -0.1355 | - |
| Recovery, RESET_B to CLK rising | typ_3p30V_25C | 2 | 2 | -0.0950 | - |
| Recovery, RESET_B to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | -0.1345 | - |
| Recovery, RESET_B to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | -0.1755 | - |
| Recovery, RESET_B to CLK rising | slow_3p00V_125C | 2 | 2 | -0.2115 | - |
| Recovery, RESET_B to CLK rising | fast_3p60V_m40C | 0.02 | 0.02 | -0.0725 | - |
| Recovery, RESET_B to CLK rising | fast_3p60V_m40C | 0.2 | 0.2 | -0.1020 | - |
| Recovery, RESET_B to CLK rising | fast_3p60V_m40C | 2 | 2 | -0.0030 | - |
| Removal, RESET_B to CLK rising | typ_3p30V_25C | 0.02 | 0.02 | 0.1900 | - |
| Removal, RESET_B to CLK rising | typ_3p30V_25C | 0.2 | 0.2 | 0.2240 | - |
| Removal, RESET_B to CLK rising | typ_3p30V_25C | 2 | 2 | 0.1975 | - |
| Removal, RESET_B to CLK rising | slow_3p00V_125C | 0.02 | 0.02 | 0.2945 | - |
| Removal, RESET_B to CLK rising | slow_3p00V_125C | 0.2 | 0.2 | 0.3335 | - |
| Removal, RESET_B to CLK rising | slow_3p00V_125C | 2 | 2 | 0.3700 | - |
| Removal, RESET_B to CLK rising | fast_3p60V_m40C | 0.02 | 0.02 | 0.1305 | - |
| Removal, RESET_B to CLK rising | fast_3p60V_m40C | 0.2 | 0.2 | 0.1570 | - |
| Removal, RESET_B to CLK rising | fast_3p60V_m40C | 2 | 2 | 0.0845 | - |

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
| CLK | fast_3p60V_m40C | 0.02 | 0.3885 | 0.2605 |
| CLK | fast_3p60V_m40C | 0.2 | 0.3810 | 0.3250 |
| CLK | fast_3p60V_m40C | 2 | 0.5605 | 0.9185 |
| RESET_B | typ_3p30V_25C | 0.02 | - | 0.6035 |
| RESET_B | typ_3p30V_25C | 0.2 | - | 0.6610 |
| RESET_B | typ_3p30V_25C | 2 | - | 1.2705 |
| RESET_B | slow_3p00V_125C | 0.02 | - | 0.9085 |
| RESET_B | slow_3p00V_125C | 0.2 | - | 0.9675 |
| RESET_B | slow_3p00V_125C | 2 | - | 1.5580 |
| RESET_B | fast_3p60V_m40C | 0.02 | - | 0.4235 |
| RESET_B | fast_3p60V_m40C | 0.2 | - | 0.4825 |
| RESET_B | fast_3p60V_m40C | 2 | - | 1.0890 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open. A state of the flip-flop also names its stored value Q.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) | fast_3p60V_m40C (pW) |
|---|---|---|---|
| `!D&!CLK&!RESET_B&!Q` | 2.671 | 443.6 | 15.76 |
| `!D&CLK&!RESET_B&!Q` | 3.104 | 462.1 | 19.67 |
| `D&!CLK&!RESET_B&!Q` | 2.456 | 378.3 | 13.80 |
| `D&CLK&!RESET_B&!Q` | 2.933 | 444.3 | 17.72 |
| `!D&!CLK&RESET_B&!Q` | 2.716 | 450.7 | 15.77 |
| `!D&!CLK&RESET_B&Q` | 2.760 | 536.3 | 14.15 |
| `!D&CLK&RESET_B&!Q` | 3.130 | 466.8 | 19.68 |
| `!D&CLK&RESET_B&Q` | 3.213 | 525.1 | 17.77 |
| `D&!CLK&RESET_B&!Q` | 3.494 | 539.4 | 19.71 |
| `D&!CLK&RESET_B&Q` | 3.180 | 543.3 | 18.03 |
| `D&CLK&RESET_B&!Q` | 2.959 | 449.0 | 17.72 |
| `D&CLK&RESET_B&Q` | 2.829 | 466.4 | 15.79 |
| mean (cell_leakage_power) | 2.954 | 475.4 | 17.13 |

## Layout

![hv_dfrbp_2](hv_dfrbp_2.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape, Metal1 obstructions in grey and the GatPoly shapes in pale pink.
