# Row template

Every zeox cell obeys the numbers in `generator/template.tcl`, so any two cells abut and every
pin lands on the router's grid. This page gives each number with the rule it comes from. Rule
names and sections are those of the SG13G2 Layout Rules (Rev. 0.4). Where the kit or Magic forced
a number away from the architecture, the reason is given under "Changes from the plan".

## Devices

| Item | Value | Reason |
|---|---|---|
| NMOS length | 0.60 um | SG13G2 Process Specification, section 2.4: HV-NMOS is rated for VGS up to 3.3 V at LG of 0.6 um and more |
| PMOS length | 0.50 um | the same document, section 2.5: HV-PMOS at LG of 0.5 um and more |
| NMOS width, drive 1 | 0.80 um | fits the NMOS zone |
| PMOS width, drive 1 | 2.00 um | 2.5 times the NMOS, from the saturation currents of one device at 3.3 V in `mos_tt` (457 uA/um for the NMOS at 0.60 um, 180 uA/um for the PMOS at 0.50 um) |

The layout rules alone would allow 0.45 um (Gat.a3) and 0.40 um (Gat.a4), section 5.8. We draw
the longer lengths because the library runs at 3.3 V in a domain that is never switched off, and
the process specification rates the thick-oxide devices at 3.3 V only from 0.6 um and 0.5 um. A
gate column carries both lengths: the poly is 0.60 um wide over the NMOS, narrows to 0.50 um at
y = 1.89 um, and both rows place their contacts from the longer gate, so the diffusion contacts of
a column line up in x.

## Grid and rows

| Item | Value | Reason |
|---|---|---|
| Metal1 tracks | horizontal, pitch 0.42 um, y = 0.42 j | twelve tracks to a row; a Metal1 line and space of 0.16 and 0.18 um (M1.a, M1.b) with room for a Via1 landing |
| Metal2 tracks | vertical, pitch 0.48 um, x = 0.24 + 0.48 k | one track per site, half a pitch from each cell edge, so the tracks stay on grid when a cell is flipped |
| Cell height | 5.04 um, 12 Metal1 tracks | two device zones plus the 1.24 um gap that NW.c1 and NW.d1 need |
| SITE | `zeox_hv`, 0.48 um by 5.04 um, CLASS CORE, SYMMETRY Y | `lef/zeox_hv_site.lef` |
| Rails | Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 5.04 (VDD) | M1.e spacing to them is kept by every other wire |
| Pin tracks | j = 2 to 10 | tracks 1 and 11 lie 0.12 um from a rail, below M1.b (0.18 um) and M1.e (0.22 um), section 5.16 |
| Via1 landing | Metal1 0.29 um by 0.24 um centred on a track crossing | V1.a (0.19 um), V1.c (0.01 um) and V1.c1 (0.05 um), section 5.19 |

## Device zones and bands

| Item | Value | Reason |
|---|---|---|
| NMOS zone | Activ within y = 0.34 to 1.40 um | TGO.c (0.34 um past every thick gate, section 5.7) at a block's edge, where no ThickGateOx lies beyond the outline |
| PMOS zone | Activ within y = 2.64 to 4.70 um | NW.c1 (0.62 um of NWell around P+Activ inside ThickGateOx, section 5.1) |
| Gap between the zones | 1.24 um | NW.d1 (0.62 um from NWell to N+Activ inside ThickGateOx) plus NW.c1 |
| Gate contacts | tracks j = 4 and 5 only | Cnt.e (0.14 um from a poly contact to Activ, section 5.14) |
| NWell | y = 2.02 to 5.36 um, whole width | NW.c1 above the PMOS zone at a block's top edge |
| pSD | y = 2.02 to 5.04 um, whole width, as a Magic mask hint | pSD.i1 and pSD.j1 (0.40 um, section 5.10) |
| ThickGateOx | the whole outline, as a Magic mask hint | keeps the band unbroken from cell to cell; TGO.e and TGO.f (0.86 um) hold once a row has more than one cell |
| Side keep-outs | GatPoly 0.125 um, Activ 0.105 um, gates 0.34 um | Gat.b and Act.b across an abutment, TGO.c at a row's end |

## Wiring inside a cell

The plan gives every net other than the rails one Metal1 track, a port with `pin NET J` and an
internal net with `route NET J`, both on tracks 2 to 10. Each diffusion contact strip of the net
runs up or down until it meets that track, and a bar on the track joins every strip and gate
contact of the net. In hv_nand2_1, for example, Y has its NMOS contact at the right end and its
PMOS contact between the two gates, and both strips meet a bar on track 5.

A gate contact sits on its net's own track, so a gate net takes track 4 or 5. Neighbouring
columns on one gate net, such as the two output fingers of hv_buf_2, share a single contact on
the column nearest the net's diffusion, and a poly strap joins them between the zones. That
keeps the Metal1 between those columns free, and the output of hv_buf_2 runs down between its
fingers. The strap reaches y = 1.89 um, where the columns narrow from 0.60 to 0.50 um, because
a strap that ends short of that step leaves a notch below Gat.b (0.18 um).

A rail contact gives way to the metal of any other net that crosses its column. Its cuts stop
M1.b (0.18 um) plus the 0.05 um end cap short of that metal. In hv_aoi21_1 the route of n1 on
track 6 passes under the middle VDD contact of the PMOS row, which keeps five cuts where the
uncrossed VDD contact of hv_inv_1 has six. The generator refuses a crossing that leaves a rail contact no cut.

Each pin's bar grows along its track to a Via1 landing on a Metal2 track. The generator takes
the nearest Metal2 track whose landing keeps its space from other nets, and prefers one that no
other pin of the cell has taken, so the router reaches every pin from a track of its own. A net
made of gate contacts alone has no strip to give it area, so its bar is at least 0.375 um long
(M1.d, 0.09 um2 on a 0.24 um bar).

The generator draws the rows as the plan writes them. Each finger's gate, W and L come from the
CDL, and the diffusion nets beside it come from the plan. Comparing the drawn circuit with the
schematic is left to sign-off's lvs, so a plan that puts a finger between the wrong nets
builds, and then fails lvs. The planted fault that swaps A1 and B1 in hv_aoi21_1 works that way.

## Plans that draw their own wires

A cell whose nets cross, such as the flip-flop, cannot give every net one track. Its plan places
the gate contacts and the Metal1 itself, and the generator only turns places into shapes.

| Command | Draws |
|---|---|
| `gate DEVICE J` | a gate contact on track J of the column part that holds DEVICE |
| `strap DEVICE J` | a gate contact on track J of DEVICE's first finger, and poly on track J between the rows that joins it to the device's other fingers |
| `wire NET J FROM TO` | a Metal1 bar of NET on track J between two column places |
| `drop NET PLACE J1 J2` | a Metal1 strip of NET at a column place from track J1 to J2 |
| `jumper NET K+ J1 J2...` | poly in the gap after column K, with a gate contact on each track |
| `pin NET J CLASS` | as before, with the class given where the devices do not tell it (a transmission gate's input) |

Tracks may be whole or half tracks. A column place is `K` (the gate of column K, counted from 0),
`K+` (the middle of the gap after it), `K+l` and `K+r` (the two jumpers of a gap that holds two),
or `K<` and `K>` (the end contacts on its left and right).
Every diffusion contact and gate contact runs a strip to the nearest bar of its net that covers
it, and every contact gives up the cuts that other nets' metal crosses. A column may then carry
one gate net in the NMOS row and another in the PMOS row. Each part ends above or below its own
contact, and the two contacts must lie at least a track and a half apart so that the parts keep
Gat.b. A jumper carries a net under the bars that cross its gap, which widens the gap to 1.26 um
for 0.60 um gates, or 1.74 um for two jumpers 0.48 um apart. Contacts on poly keep Cnt.e (0.14 um) from every Activ, so they sit on track 4
or 5 beside drive-1 devices, and anywhere from track 3 to 8 beside 0.50 um NMOS and 1.00 um
PMOS devices.

Where two fingers of different widths share a diffusion, the Activ steps from one width to the
other halfway between the gates, or 0.23 um past the wider finger's gate where that is farther,
so that the wider finger keeps its drain extension (Act.c). hv_dfrbp_1 has such a step between
its slave inverter and its Q inverter.

A strap joins fingers of one device on neighbouring columns, each column on one gate net in
both rows, and keeps Gat.d (0.07 um) from the Activ of the diffusion it passes over. It frees the
Metal1 at the other fingers' columns for bars of other nets. hv_dfrbp_2 straps both fingers of
each output stage.

The flip-flops' plans are described in doc/dfrbp_layout.md.

## Tie cells

hv_tiehi and hv_tielo have two devices each, at the drive-1 sizes. In hv_tiehi a diode-connected
NMOS (gate and drain on n0, source on VSS) holds n0 low, and the PMOS whose gate is n0 drives
L_HI to VDD. hv_tielo is the mirror image, with a diode-connected PMOS holding n0 high and an
NMOS driving L_LO to VSS. No gate sits on a rail, and the generator refuses a CDL that puts one
there.

## Tap and fill cells

`hv_tap` is four sites (1.92 um) wide. The ntap is Activ from x = 0.62 um to 1.30 um in the PMOS
zone (y = 2.64 to 4.64 um), strapped to VDD. NWell encloses it by 0.62 um on every side inside the
cell (NW.e1, section 5.1), so a tap can end a row without any NWell past its outline. The pSD band
has a window over the ntap, 0.03 um wider than it in y (pSD.d1, section 5.10). The ptap is Activ
from x = 0.305 um to 1.615 um in the NMOS zone (y = 0.34 to 1.14 um), strapped to VSS, with the
pSD island that Magic grows around it.

The tap's plan names the ties it draws (`tie ntap1`, `tie ptap1`), and its CDL says which rail
each one takes.

The fill cells `hv_fill_1` and `hv_fill_2` carry the rails and the three bands only.

Each of these cells has a bench in place of a logic check (`char/benches/`), which measures the DC
current between the rails of the extracted netlist. Magic extracts no well junction, so the
tap's bench reads the same 0 pA whatever its wells leak. The row catches an added device or a
short between the rails, and nothing about the wells themselves. The wells' junction to the
substrate is estimated for the routed block as a whole, in its standby report (doc/block.md,
"The NWell junction").

The tap pitch is 36 um at most in every row, with a tap at each end. LU.a and LU.b (section 7.2)
allow 20 um from any diffusion to a tie of its own well, and a device midway between two taps
36 um apart is 18 um from either.

## Changes from the plan

| Plan | Now | Why |
|---|---|---|
| L = 0.45 um for both devices | NMOS 0.60 um, PMOS 0.50 um | the process specification rates 3.3 V operation only from those lengths (second plan review, case 1) |
| PMOS 1.90 um | 2.00 um | rebalanced for the longer lengths |
| tap two or three sites, ntap from x = 0.305 um, NWell past the outline | four sites, ntap from x = 0.62 um, NWell only inside the outline | the kit's DRC deck derives nBuLay from NWell wider than 2.99 um and checks NBL.b (section 5.3) between the NWell pieces of separate cells; NWell drawn past a tap's outline overlaps its neighbours and fails NBL.b beside narrow cells, and a tap narrower than 1 um puts an NWell edge 0.04 um from the derived nBuLay. Without NWell past the outline, NW.e1 sets the ntap 0.62 um from the side edges |
| ntap drawn as Magic's `hvntap` | `hvnsd` with `hvnsc` contacts | Magic writes nBuLay (32/0) over every NWell that holds an `hvntap`, which broke NBL.b in every row; `hvnsd` is the same N+ Activ in NWell and Magic joins it to the well as a plain connection |
| non-rail contact strips to the zone edges | strips end 0.22 um from the rails | M1.e beside the 0.44 um rails, which costs the top contact of a 2 um PMOS finger |
