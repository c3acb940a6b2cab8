# Flip-flop layout

hv_dfrbp_1 is a master-slave flip-flop with transmission gates. Two inverters make the clock
phases (cn = not CLK, cp = not cn). The master passes D to node a while CLK is low, a NAND of a
and RESET_B drives b, and a clocked inverter holds a from b while CLK is high. The slave passes b
to c while CLK is high, an inverter drives dn from c, and a clocked NAND of dn and RESET_B holds
c while CLK is low. Q is c inverted and Q_N is dn inverted, so a load on Q does not slow Q_N.
RESET_B low forces b and c high, so Q falls and Q_N rises whatever CLK does.

## Device sizes

The two output inverters and the slave inverter, which drives Q_N's inverter, are at the drive-1
sizes (NMOS 0.80 um, PMOS 2.00 um). Every other device is 0.50 um NMOS and 1.00 um PMOS. They
drive only small gates inside the cell, and the narrower Activ leaves the tracks between the rows
free: beside a 2.00 um PMOS a gate contact must sit below y = 2.48 um (Cnt.e), and its contacts
block tracks 6 to 10, while beside the narrow devices tracks 3 to 8 are free and a gate contact
can sit on any of them. The architecture sizes drive-1
cells at 0.80/2.00 um and the work item allowed narrower feedback devices only, so the narrow
forward devices (the clock inverters, both transmission gates and the master NAND) are a
departure from it. The function bench passes at both corners on the schematic and on the
extracted layout, and doc/design_review.rst records the review of the change.

## Columns

The cell has 14 gate columns on 38 sites (18.24 um, 91.93 um2 in the LEF of `make`).

| Column | NMOS | PMOS | Stage |
|---|---|---|---|
| 0 | MN2 (cn) | MP2 (cp) | master transmission gate |
| 1 | MN6 (b) | MP6 (b) | master feedback, data |
| 2 | MN5 (cp) | MP5 (cn) | master feedback, clock |
| 3, 4 | MN4, MN3 | MP4, MP3 | master NAND (RESET_B, a) |
| 5, 6 | MN0, MN1 | MP0, MP1 | clock inverters (CLK, cn) |
| 7 | MN7 (cp) | MP7 (cn) | slave transmission gate |
| 8 | MN9 (cn) | MP9 (cp) | slave feedback, clock |
| 9, 10 | MN10, MN11 | MP10, MP11 | slave feedback, data (dn, RESET_B) |
| 11, 12, 13 | MN8, MN12, MN13 | MP8, MP12, MP13 | slave inverter, Q, Q_N |

D enters at the left edge and Q_N leaves at the right edge, where a contact column joining the
two rows blocks no other net. Q leaves through a jumper, so that dn passes on its way to column
13.

## Wiring

Long nets run on tracks 4 to 7: RESET_B on 4, cp on 5, a, b and c one after another on 6, and
cn on 7. A net whose
contacts lie in both rows at one gap would cut every track there if a Metal1 strip joined them.
Instead each such contact stops on track 3 or 8, and poly carries the net across the tracks
between: either the net's own gate column (b through column 1, dn through column 9) or a jumper
in the gap.

Columns 0, 2, 7 and 8 carry a different clock in each row. In columns 0 and 8 the NMOS part is
on cn and the PMOS part on cp, in columns 2 and 7 the other way round, and a column's NMOS
contact must lie at least a track and a half below its PMOS contact (Gat.b). cn therefore
changes sides twice, through jumpers in gaps 1 and 8, while cp stays on track 5.

| Gap after column | Net | Tracks | Why |
|---|---|---|---|
| 0 | a | 3, 6, 8 | a's contacts in both rows, to its bar on 6 |
| 1 | cn | 4, 7 | cn moves above cp between columns 0 and 2 |
| 4 (left) | b | 3, 6 | the NAND output, to its bar on 6 |
| 4 (right) | cn | 3, 7, 8 | the first clock inverter's output |
| 6 (left) | cp | 3, 5, 8 | the second clock inverter's output |
| 6 (right) | b | 3, 6, 8 | the slave transmission gate's input |
| 7 | c | 3, 6, 8 | c's contacts in both rows, to its bar on 6 |
| 8 | cn | 3, 7 | cn moves below cp between columns 7 and 8 |
| 12 | Q | 3.5, 5.5 | Q's contacts in both rows; dn passes between on track 4.5 |

## Area

The aim was 85 um2 or less (35 sites). The cell is 38 sites, and two things hold it there. The
jumpers of columns 0 to 8 widen their gaps by 1.75 um in all: a gap with one jumper is at least 1.26 um between
gate centres, and a gap with two is at least 1.74 um. The four breaks in the rows, two around the
clock inverters and two among the inverters at the right end, cost 0.51 um each over a shared
contact. Fed from CLK directly, with one clock inverter, the cell would by our count lose a
column and a jumper and fit 35 sites,
but then a slow CLK edge keeps both transmission gates partly open for longer, which we have
not simulated.

## hv_dfrbp_2

hv_dfrbp_2 is hv_dfrbp_1 with two fingers in each output stage, so that Q and Q_N can drive a
long net (MN12, MP12, MN13 and MP13 have m = 2 in its CDL, and its description gives Q and
Q_N a drive of 2). Its plan is hv_dfrbp_1's up to column 11, and only the right end differs.
The cell has 16 gate columns on 42 sites (20.16 um, 101.61 um2 in the LEF of `make`), four
sites more than hv_dfrbp_1. The kit's sg13g2_dfrbp_2 is one site wider than its
sg13g2_dfrbp_1.

| Column | NMOS | PMOS | Stage |
|---|---|---|---|
| 11 | MN8 (c) | MP8 (c) | slave inverter |
| 12, 13 | MN12 (c) | MP12 (c) | Q, two fingers on one Q contact |
| 14, 15 | MN13 (dn) | MP13 (dn) | Q_N, two fingers on one Q_N contact |

The rows break after column 13 instead of after column 12, and Q's jumper (tracks 3.5 and 5.5)
stands in that gap, so dn still passes on track 4.5 on its way to column 14. The second finger
of each stage has no gate contact. A poly strap between the rows joins it to the first finger,
which carries the contact (the plan's `strap`: c on track 5.5, dn on track 4.5). A contact on
column 13 would sit on Q's bar on track 5.5, and dn cannot reach column 15 in Metal1 because
Q_N's contact column crosses every track between the rows. Q's bar on track 3 passes over the
VSS contact after column 13, which keeps both of its cuts.

The second fingers load c and dn as well, so at light loads hv_dfrbp_2 is the slower of the
two. Read from the typical Liberty of 9037df1 at 0.2 ns on CLK, its clock to Q (rise and fall)
is 0.844 and 0.740 ns at 10 fF against hv_dfrbp_1's 0.811 and 0.701 ns, 0.981 and 0.875 ns at
40 fF against 1.023 and 0.908 ns, and 1.182 and 1.073 ns at 100 fF (between two of its grid
points) against 1.346 and 1.232 ns.
Q and Q_N carry up to 200 fF, twice hv_dfrbp_1's limit.
