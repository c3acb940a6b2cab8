<!-- hv_buf_2: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_buf_2

hv_buf_2 is a buffer. It is 8 sites wide on the zeox_hv row, and its output X drives up to 200 fF.

## Function

| Output | Function |
|---|---|
| X | `A` |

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
| A | input | signal | 6.58 | 6.33 | 6.89 |
| X | output | signal | - | - | - |
| VDD | inout | power | - | - | - |
| VSS | inout | ground | - | - | - |

The capacitance of an input is the Liberty's `capacitance`, the mean of its rise and fall figures.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 8 | 3.84 | 5.04 | 19.35 | 6 | 8.40 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_buf_2.cdl, and the gate width adds W over every finger.

## Delay and transition

Each arc is read at three points of its tables: the first point of both axes, the reference point of 0.2 ns and 10 fF, and the last point of both axes. Delays run between the 50 % points of input and output, transitions from 20 to 80 % of the swing, and rise and fall name the output's edge.

| Arc | Corner | Input transition (ns) | Load (fF) | Rise delay (ns) | Fall delay (ns) | Rise transition (ns) | Fall transition (ns) |
|---|---|---|---|---|---|---|---|
| A to X | typ_3p30V_25C | 0.02 | 2 | 0.1282 | 0.1255 | 0.0317 | 0.0295 |
| A to X | typ_3p30V_25C | 0.2 | 10 | 0.2057 | 0.2140 | 0.0580 | 0.0569 |
| A to X | typ_3p30V_25C | 2 | 200 | 0.8741 | 0.9930 | 0.6688 | 0.6857 |
| A to X | slow_3p00V_125C | 0.02 | 2 | 0.1916 | 0.1925 | 0.0488 | 0.0464 |
| A to X | slow_3p00V_125C | 0.2 | 10 | 0.2887 | 0.2953 | 0.0884 | 0.0879 |
| A to X | slow_3p00V_125C | 2 | 200 | 1.3194 | 1.3608 | 1.0383 | 1.0715 |
| A to X | fast_3p60V_m40C | 0.02 | 2 | 0.0942 | 0.0893 | 0.0230 | 0.0208 |
| A to X | fast_3p60V_m40C | 0.2 | 10 | 0.1564 | 0.1675 | 0.0428 | 0.0425 |
| A to X | fast_3p60V_m40C | 2 | 200 | 0.6125 | 0.7938 | 0.4678 | 0.4922 |

## Leakage

Leakage is the supply current times VDD with the inputs held in each state and the output open.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) | fast_3p60V_m40C (pW) |
|---|---|---|---|
| `!A` | 1.311 | 204.4 | 7.861 |
| `A` | 0.7382 | 116.4 | 3.951 |
| mean (cell_leakage_power) | 1.024 | 160.4 | 5.906 |

## Layout

![hv_buf_2](hv_buf_2.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape, Metal1 obstructions in grey and the GatPoly shapes in pale pink.
