# jumper_pair_short: two jumpers in one gap placed 0.005 um short
nmos n0 MN0 VSS MN1 X
pmos n0 MP0 VDD MP1 X
gate MN0 5
gate MN1 7
pin A 5
pin X 5
wire A 5 0 0
wire X 5 1> 1>
wire n0 3 0< 0+
wire n0 7 0< 1
wire n0 3 0+l 0+r
jumper n0 0+l 3 7
jumper n0 0+r 3 7
sites 9
columns 1.15 2.885
