# hv_nor2_1 layout plan
nmos VSS MN0 Y MN1 VSS
pmos VDD MP0 n0 MP1 Y
pin A 4
pin B 4
pin Y 5
