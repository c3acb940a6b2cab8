# hv_inv_2 layout plan
nmos VSS MN0 Y MN0 VSS
pmos VDD MP0 Y MP0 VDD
pin A 4
pin Y 6
