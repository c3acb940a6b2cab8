# strap_twice: a device strapped twice
nmos n0 MN0 VSS MN1 X MN1 VSS
pmos n0 MP0 VDD MP1 X MP1 VDD
gate MN0 4
strap MN1 5.5
strap MN1 5.5
pin A 4
pin X 7
wire A 4 0 0
wire n0 5.5 0< 1
wire X 7 1> 1>
