# strap_apart: a strap over two fingers with another column between them
nmos X MN1 VSS MN0 n0 | VSS MN1 X
pmos X MP1 VDD MP0 n0 | VDD MP1 X
gate MN0 4
strap MN1 5.5
pin A 4
pin X 7
wire A 4 0 0
wire n0 5.5 0< 1
wire X 7 1> 1>
