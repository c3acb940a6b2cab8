# Flip-flop layout study

hv_dfrbp_1 is not drawn yet. Its schematic (cells/hv_dfrbp_1.cdl) has 28 devices: two clock
inverters (CLK to cn, cn to cp), a master latch with a transmission gate, a NAND with RESET_B and
a clocked feedback inverter, a slave latch with a transmission gate, an inverter and a clocked
feedback NAND with RESET_B, and two output inverters. This note records what the hand layout
work found, so that the plan can be finished from here. The generator already draws what the
plan needs (doc/template.md, "Plans that draw their own wires").

## Where the wiring runs out

Each latch has one clocked pair that conducts while CLK is low (NMOS gate on cn, PMOS gate on
cp) and one that conducts while CLK is high (the reverse). In a column that holds such a pair,
the NMOS part's gate contact must lie at least a track and a half below the PMOS part's
contact (Gat.b). With a single Metal1 bar for each clock net, one kind of column needs cn below
cp and the other needs cp below cn, so the two clock nets must cross between them. Metal1
cannot cross Metal1, so the crossing takes poly: a jumper in a gap that no contact uses, an
unsplit column of one clock net (the second clock inverter is one), or a poly bridge between the
two parts of neighbouring columns.

The same holds for every net that has contacts in both rows at one gap (the master node after
the input gate, the NAND output, the slave node). Joining its two contacts with a Metal1 strip
cuts every track at that gap, so any net that must pass it has to do so in poly. The other way
is to give the net one bar below the crossing nets and one above, joined through its own gate
column or a jumper.

Drive-1 devices leave little room for either. A 2.00 um PMOS puts Activ down to y = 2.70 um, so
a gate contact beside it must sit between y = 1.36 and 2.48 um (tracks 3.5 to 5.5), and its
contacts block tracks 6 to 10 for every other net unless they give up cuts. With 0.50 um NMOS
and 1.00 um PMOS devices, tracks 3 to 8 are free over both rows and a gate contact can sit on
any of them.

## Orders tried by hand

The order TG1, feedback inverter of the master, NAND, TG2, feedback NAND of the slave, slave
inverter and output inverters (columns left to right) was worked through track by track with
0.50/1.00 um devices inside the cell. The master fits: CLK on track 6, the local inverted clock
on tracks 4 and 8 joined by a jumper at its own output, and the master node on tracks 3 and 7
joined by a jumper in the uncontacted gap of the feedback stack. It runs out at the gap between
the NAND and TG2, where the NAND output's PMOS contact must reach a bar above the upper clock
bar, and a jumper over that PMOS diffusion cannot carry a contact above track 8 (Cnt.e).

Three ways on remain to be tried:

- pair the clocked devices of the slave crosswise (TG2's NMOS with the feedback PMOS, and the
  reverse), which gives unsplit clock columns and a slave whose two rows share every diffusion,
- drive each latch from its own inverter of CLK, which keeps each inverted clock inside its latch,
- leave a break between the NAND and TG2, so that the jumper stands where no Activ limits it.

The devices inside the cell would also have to be narrower than drive 1, which the
architecture allows for the feedback devices only. That is a change to agree before the plan
relies on it.
