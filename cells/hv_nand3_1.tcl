# hv_nand3_1 layout plan
nmos VSS MN2 n1 MN1 n0 MN0 Y
pmos Y MP2 VDD MP1 Y MP0 VDD
pin A 4
pin B 4
pin C 4
pin Y 5
