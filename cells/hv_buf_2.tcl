# hv_buf_2 layout plan
nmos n0 MN0 VSS MN1 X MN1 VSS
pmos n0 MP0 VDD MP1 X MP1 VDD
pin A 4
pin X 7
route n0 5
