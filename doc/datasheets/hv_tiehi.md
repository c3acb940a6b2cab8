<!-- hv_tiehi: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_tiehi

hv_tiehi is a tie cell that holds its output at 1. It is 4 sites wide on the zeox_hv row.

## Function

| Output | Function |
|---|---|
| L_HI | `1` |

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
| L_HI | output | signal | - | - | - |
| VDD | inout | power | - | - | - |
| VSS | inout | ground | - | - | - |

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 4 | 1.92 | 5.04 | 9.68 | 2 | 2.80 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_tiehi.cdl, and the gate width adds W over every finger.

## Delay and transition

The output is a constant, so the Liberty gives hv_tiehi no timing arc.

## Leakage

Leakage is the supply current times VDD with the output open. The Liberty writes leakage below 0.0001 pW as 0, since the simulator resolves no smaller current.

| State | typ_3p30V_25C (pW) | slow_3p00V_125C (pW) | fast_3p60V_m40C (pW) |
|---|---|---|---|
| `any` | 0 | 0 | 0 |

## Layout

![hv_tiehi](hv_tiehi.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the signal pins in blue, the Metal1 shapes of the rails in red, each pin named at its largest Metal1 shape, Metal1 obstructions in grey and the GatPoly shapes in pale pink.
