<!-- hv_inv_2: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_inv_2

hv_inv_2 is an inverter. It is 6 sites wide on the zeox_hv row, and its output Y drives up to 200 fF.

## Function

| Output | Function |
|---|---|
| Y | `!A` |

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
| A | input | signal | 12.33 | 11.83 | 12.94 |
| Y | output | signal | - | - | - |
| VDD | inout | power | - | - | - |
| VSS | inout | ground | - | - | - |

The capacitance of an input is the Liberty's `capacitance`, the mean of its rise and fall figures.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 6 | 2.88 | 5.04 | 14.52 | 4 | 5.60 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_inv_2.cdl, and the gate width adds W over every finger.

## Delay and transition

Each arc is read at three points of its tables: the first point of both axes, the reference point of 0.2 ns and 10 fF, and the last point of both axes. Delays run between the 50 % points of input and output, transitions from 20 to 80 % of the swing, and rise and fall name the output's edge.

| Arc | Corner | Input transition (ns) | Load (fF) | Rise delay (ns) | Fall delay (ns) | Rise transition (ns) | Fall transition (ns) |
|---|---|---|---|---|---|---|---|
| A to Y | typ_3p30V_25C | 0.02 | 2 | 0.0265 | 0.0288 | 0.0169 | 0.0155 |
| A to Y | typ_3p30V_25C | 0.2 | 10 | 0.0924 | 0.0880 | 0.0737 | 0.0719 |
| A to Y | typ_3p30V_25C | 2 | 200 | 1.1038 | 1.0469 | 0.9443 | 0.9699 |
| A to Y | slow_3p00V_125C | 0.02 | 2 | 0.0380 | 0.0427 | 0.0262 | 0.0247 |
| A to Y | slow_3p00V_125C | 0.2 | 10 | 0.1196 | 0.1261 | 0.0954 | 0.0903 |
| A to Y | slow_3p00V_125C | 2 | 200 | 1.4068 | 1.4569 | 1.2377 | 1.2537 |
| A to Y | fast_3p60V_m40C | 0.02 | 2 | 0.0201 | 0.0217 | 0.0121 | 0.0109 |
| A to Y | fast_3p60V_m40C | 0.2 | 10 | 0.0758 | 0.0640 | 0.0609 | 0.0614 |
| A to Y | fast_3p60V_m40C | 2 | 200 | 0.9064 | 0.7815 | 0.7672 | 0.8116 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) | fast_3p60V_m40C (pW) |
|---|---|---|---|
| `!A` | 0.1133 | 17.91 | 0.02770 |
| `A` | 1.248 | 195.2 | 7.846 |
| mean (cell_leakage_power) | 0.6806 | 106.6 | 3.937 |

## Layout

![hv_inv_2](hv_inv_2.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape and the GatPoly shapes in pale pink.
