<!-- hv_inv_4: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_inv_4

hv_inv_4 is an inverter. It is 10 sites wide on the zeox_hv row, and its output Y drives up to 400 fF.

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
| A | input | signal | 24.68 | 23.67 | 25.90 |
| Y | output | signal | - | - | - |
| VDD | inout | power | - | - | - |
| VSS | inout | ground | - | - | - |

The capacitance of an input is the Liberty's `capacitance`, the mean of its rise and fall figures.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 10 | 4.80 | 5.04 | 24.19 | 8 | 11.20 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_inv_4.cdl, and the gate width adds W over every finger.

## Delay and transition

Each arc is read at three points of its tables: the first point of both axes, the reference point of 0.2 ns and 10 fF, and the last point of both axes. Delays run between the 50 % points of input and output, transitions from 20 to 80 % of the swing, and rise and fall name the output's edge.

| Arc | Corner | Input transition (ns) | Load (fF) | Rise delay (ns) | Fall delay (ns) | Rise transition (ns) | Fall transition (ns) |
|---|---|---|---|---|---|---|---|
| A to Y | typ_3p30V_25C | 0.02 | 4 | 0.0266 | 0.0289 | 0.0170 | 0.0156 |
| A to Y | typ_3p30V_25C | 0.2 | 10 | 0.0696 | 0.0645 | 0.0558 | 0.0533 |
| A to Y | typ_3p30V_25C | 2 | 400 | 1.1039 | 1.0471 | 0.9444 | 0.9700 |
| A to Y | slow_3p00V_125C | 0.02 | 4 | 0.0382 | 0.0429 | 0.0264 | 0.0248 |
| A to Y | slow_3p00V_125C | 0.2 | 10 | 0.0890 | 0.0955 | 0.0709 | 0.0663 |
| A to Y | slow_3p00V_125C | 2 | 400 | 1.4070 | 1.4571 | 1.2378 | 1.2538 |
| A to Y | fast_3p60V_m40C | 0.02 | 4 | 0.0202 | 0.0218 | 0.0121 | 0.0109 |
| A to Y | fast_3p60V_m40C | 0.2 | 10 | 0.0579 | 0.0454 | 0.0474 | 0.0464 |
| A to Y | fast_3p60V_m40C | 2 | 400 | 0.9065 | 0.7816 | 0.7672 | 0.8117 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) | fast_3p60V_m40C (pW) |
|---|---|---|---|
| `!A` | 0.2267 | 35.83 | 0.05539 |
| `A` | 2.496 | 390.5 | 15.69 |
| mean (cell_leakage_power) | 1.361 | 213.2 | 7.874 |

## Layout

![hv_inv_4](hv_inv_4.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape and the GatPoly shapes in pale pink.
