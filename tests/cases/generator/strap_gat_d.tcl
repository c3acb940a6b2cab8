# strap_gat_d: a strap on track 3, 0.065 um from an NMOS 0.705 um wide (Gat.d)
nmos n0 MN0 VSS MN1 X MN1 VSS
pmos n0 MP0 VDD MP1 X MP1 VDD
gate MN0 4
strap MN1 3
pin A 4
pin X 7
wire A 4 0 0
wire n0 3 0< 1
wire X 7 1> 1>
