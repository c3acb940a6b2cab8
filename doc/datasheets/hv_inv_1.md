<!-- hv_inv_1: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_inv_1

hv_inv_1 is an inverter. It is 4 sites wide on the zeox_hv row, and its output Y drives up to 100 fF.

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
| A | input | signal | 6.25 | 6.00 | 6.56 |
| Y | output | signal | - | - | - |
| VDD | inout | power | - | - | - |
| VSS | inout | ground | - | - | - |

The capacitance of an input is the Liberty's `capacitance`, the mean of its rise and fall figures.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 4 | 1.92 | 5.04 | 9.68 | 2 | 2.80 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_inv_1.cdl, and the gate width adds W over every finger.

## Delay and transition

Each arc is read at three points of its tables: the first point of both axes, the reference point of 0.2 ns and 10 fF, and the last point of both axes. Delays run between the 50 % points of input and output, transitions from 20 to 80 % of the swing, and rise and fall name the output's edge.

| Arc | Corner | Input transition (ns) | Load (fF) | Rise delay (ns) | Fall delay (ns) | Rise transition (ns) | Fall transition (ns) |
|---|---|---|---|---|---|---|---|
| A to Y | typ_3p30V_25C | 0.02 | 1 | 0.0293 | 0.0323 | 0.0207 | 0.0194 |
| A to Y | typ_3p30V_25C | 0.2 | 10 | 0.1293 | 0.1267 | 0.1035 | 0.1027 |
| A to Y | typ_3p30V_25C | 2 | 100 | 1.1073 | 1.0508 | 0.9473 | 0.9729 |
| A to Y | slow_3p00V_125C | 0.02 | 1 | 0.0430 | 0.0487 | 0.0327 | 0.0311 |
| A to Y | slow_3p00V_125C | 0.2 | 10 | 0.1686 | 0.1760 | 0.1380 | 0.1359 |
| A to Y | slow_3p00V_125C | 2 | 100 | 1.4118 | 1.4625 | 1.2426 | 1.2586 |
| A to Y | fast_3p60V_m40C | 0.02 | 1 | 0.0220 | 0.0239 | 0.0140 | 0.0135 |
| A to Y | fast_3p60V_m40C | 0.2 | 10 | 0.1040 | 0.0946 | 0.0840 | 0.0858 |
| A to Y | fast_3p60V_m40C | 2 | 100 | 0.9089 | 0.7844 | 0.7693 | 0.8138 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) | fast_3p60V_m40C (pW) |
|---|---|---|---|
| `!A` | 0.06275 | 9.120 | 0.01437 |
| `A` | 0.6249 | 98.48 | 3.923 |
| mean (cell_leakage_power) | 0.3438 | 53.80 | 1.969 |

## Layout

![hv_inv_1](hv_inv_1.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape and the GatPoly shapes in pale pink.
