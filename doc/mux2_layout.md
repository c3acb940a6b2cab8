# Multiplexer layout

hv_mux2_1 gives X = S ? A1 : A0 in three static stages at the drive-1 sizes (NMOS 0.80/0.60 um,
PMOS 2.00/0.50 um): an inverter makes sn from S, an AOI22 of (A1, S) and (A0, sn) makes y, and an
output inverter drives X from y. Its plan places its own gate contacts and wires, as the
flip-flop's does (doc/template.md, "Plans that draw their own wires"); it needs no jumper.

## Columns

The cell has 6 gate columns on 16 sites (7.68 um, 38.71 um2).

| Column | NMOS | PMOS | Stage |
|---|---|---|---|
| 0 | MN0 (S) | MP0 (S) | the inverter on S |
| 1, 2, 3, 4 | MN2, MN1, MN3, MN4 | MP2, MP1, MP3, MP4 | the AOI22 (S, A1, A0, sn) |
| 5 | MN5 (y) | MP5 (y) | the output inverter |

The NMOS row runs unbroken, `sn VSS n1 y n2 VSS X`, with n1 and n2 as uncontacted series nodes.
The PMOS row breaks on both sides of the AOI22, whose p1 node lies at both ends of its island
and in its middle: `sn VDD | p1 VDD p1 y p1 | VDD X`.

## Wiring

| Net | Metal1 |
|---|---|
| sn | its two drains joined at the left edge, a bar on track 5 to column 4's gate contact |
| S, A1, A0 | gate contacts on track 4, S joined across columns 0 and 1 |
| y | its NMOS drain on track 3 and its PMOS drain on track 7, each to a gate contact of column 5 (tracks 3.5 and 5.5), whose poly joins them under sn's track 5 |
| p1 | on track 7 under the middle VDD contact, on track 10 over y's PMOS contact |
| X | its two drains joined at the right edge, its pin on track 9 |

The crossings cost cuts: VSS between columns 4 and 5 keeps two (y on track 3 passes over it),
and y's PMOS contact keeps three of six under p1's bar on track 10.

## Width

With the two inverters side by side, sharing a rail contact, both rows break in the same gap
between the pair and the AOI22, and the columns would fit 6.90 um, or 15 sites. But the inverter
next to that gap has its output's NMOS and PMOS contacts in it, and two other nets (S and y, or
S and sn) must cross between them to reach the pair's gates. The output's two contacts meet at a
gate column whose two gate contacts leave one track between them; over the PMOS row the VDD
contact the pair shares blocks track 10, and over the NMOS row a drain that rises blocks
track 3. By our count of these orders one jumper still fits in 15 sites but frees only one of
the two crossings, and we found no 15-site plan. With an inverter on each side of the AOI22 the
PMOS row breaks twice, which takes the cell to 7.41 um of content and 16 sites.

## Spacing

`tests/mux2_spacing.test` measures the least Metal1 space between two nets of the drawing
(generator/spacing.tcl): 0.18 um, M1.b exactly. It also moves each wire of the plan, one at a
time, to every other whole or half track and each of its ends to every other column place: every
move that the generator draws either keeps 0.18 um or overlaps another net. Bars are 0.24 um on a
0.42 um pitch, so half a track from 0.18 um is 0.03 um of overlap, and two column places of this
cell lie at most 0.255 um apart or 0.48 um and more, never the 0.36 um that a 0.10 um gap between
two 0.26 um strips needs. A diffusion contact gives up the cuts that would come nearer than
M1.b to other metal, and pin landings are placed clear of it. A Metal1 spacing fault between 0
and 0.18 um therefore cannot be written as a single wire move of this plan.

The fault `mux2_metal1_spacing` moves the wire in the built GDS instead, with
tests/faults/mux2_metal1_spacing.py in the fault's build step, as the leakage faults edit the
built Liberty. The right end of y's bar on track 3 goes 0.13 um right, to 0.10 um from X's
contact strip at the right edge. The bar keeps its joints and every contact cut stays covered,
so M1.b is the one rule it breaks. The same test reads the built GDS and the fault's copy with
KLayout: the nearest two pieces of Metal1 are 0.18 um apart in the first and 0.10 um in the
second.
