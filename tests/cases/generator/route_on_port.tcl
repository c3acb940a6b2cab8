# route_on_port layout plan
nmos VSS MN1 n0 MN0 Y
pmos VDD MP1 Y MP0 VDD
pin A 4
pin B 4
route Y 5
