<!-- hv_fill_1: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_fill_1

hv_fill_1 is a fill cell that carries the rails and nothing else. It is one site wide on the zeox_hv row.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD | inout | power |
| VSS | inout | ground |

The Liberty gives hv_fill_1 no pins, so the table lists the rails of its LEF.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 1 | 0.48 | 5.04 | 2.42 | 0 | 0.00 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_fill_1.cdl, and the gate width adds W over every finger.

## Bench

In place of a logic check, sign-off runs the bench char/benches/hv_fill_rails.sp ("hv_fill_1 and hv_fill_2: DC current between the rails"). It reads the DC current between the rails of the extracted netlist, which shows that the fill cell adds no device between them.

The Liberty marks hv_fill_1 dont_use, dont_touch and is_filler_cell and gives it a cell_leakage_power of 0 at every corner.

## Layout

![hv_fill_1](hv_fill_1.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the rails in red and each pin named at its largest Metal1 shape.
