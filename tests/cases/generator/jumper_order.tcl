# jumper_order: jumper whose tracks fall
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
jumper n0 0+ 7 3
