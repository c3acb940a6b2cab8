# strap_without_wires: a strap in a plan that the generator wires
nmos n0 MN0 VSS MN1 X MN1 VSS
pmos n0 MP0 VDD MP1 X MP1 VDD
strap MN1 5
pin A 4
pin X 7
route n0 5
