# hv_nand2_1 layout plan
nmos VSS MN1 n0 MN0 Y
pmos VDD MP1 Y MP0 VDD
pin A 4
pin B 4
pin Y 5
