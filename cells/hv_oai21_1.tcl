# hv_oai21_1 layout plan
nmos n0 MN1 VSS MN0 n0 MN2 Y
pmos VDD MP1 p0 MP0 Y MP2 VDD
pin A1 4
pin A2 4
pin B1 4
pin Y 5
route n0 3
