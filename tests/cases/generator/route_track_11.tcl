# route_track_11 layout plan
nmos VSS MN1 n0 MN0 Y MN2 VSS
pmos n1 MP1 VDD MP0 n1 MP2 Y
pin A1 4
pin A2 4
pin B1 4
pin Y 5
route n1 11
