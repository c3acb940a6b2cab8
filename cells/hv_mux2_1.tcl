# hv_mux2_1 layout plan
# Columns: 0 S (the inverter on S), 1 S, 2 A1, 3 A0, 4 sn (the AOI22), 5 y (the output inverter).
# The NMOS row runs without a break; the PMOS row breaks on both sides of the AOI22,
# whose p1 node lies at both ends of its island and in its middle.
nmos sn MN0 VSS MN2 n1 MN1 y MN3 n2 MN4 VSS MN5 X
pmos sn MP0 VDD | p1 MP2 VDD MP1 p1 MP3 y MP4 p1 | VDD MP5 X

# gate contacts: the inputs on track 4, sn on track 5, and y twice on column 5,
# where its poly carries y from the bar on track 3 to the bar on track 7
gate MN0 4
gate MN2 4
gate MN1 4
gate MN3 4
gate MN4 5
gate MN5 3.5
gate MN5 5.5

pin A0 4
pin A1 4
pin S 4
pin X 9

# Metal1
wire S 4 0 1
wire A1 4 2 2
wire A0 4 3 3
# sn joins its two drains at the left edge and runs on track 5 to its gate
wire sn 5 0< 4
# y: the NMOS drain on track 3, the PMOS drain on track 7, both to column 5
wire y 3 2+ 5
wire y 7 3+ 5
# p1: under the middle VDD contact on track 7, over y's PMOS contact on track 10
wire p1 7 1< 2+
wire p1 10 2+ 4>
# X joins its two drains at the right edge
wire X 9 5> 5>
