<!-- hv_tap: written by views/datasheet.tcl from the Liberty, the LEF and the CDL -->
# hv_tap

hv_tap is a tap cell that ties the N-well to VDD and the substrate to VSS. It is 4 sites wide on the zeox_hv row.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD | inout | power |
| VSS | inout | ground |

The Liberty gives hv_tap no pins, so the table lists the rails of its LEF.

## Size

| Sites | Width (um) | Height (um) | Area (um2) | Transistors | Gate width (um) |
|---|---|---|---|---|---|
| 4 | 1.92 | 5.04 | 9.68 | 0 | 0.00 |

The area is that of the LEF outline. Transistors count every finger in cells/hv_tap.cdl, and the gate width adds W over every finger. The CDL also holds the ties XR0 (ntap1 on VDD) and XR1 (ptap1 on VSS).

## Bench

In place of a logic check, sign-off runs the bench char/benches/hv_tap_leakage.sp ("hv_tap: DC current from VDD to VSS through the tap"). It measures the DC current from VDD to VSS through the tap's extracted netlist. That netlist holds no well junction, so the bench catches only an added device or a short between the rails and cannot see the leakage of the wells. The well junctions are estimated in the block's standby-leakage report (block documentation, Standby leakage, The NWell junction).

The Liberty marks hv_tap dont_use and dont_touch and gives it a cell_leakage_power of 0 at every corner.

## Layout

![hv_tap](hv_tap.svg)

The drawing shows the LEF at 100 px per um, with the outline in black, the Metal1 shapes of the rails in red and each pin named at its largest Metal1 shape.
