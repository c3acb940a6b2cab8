# hv_tielo layout plan
nmos VSS MN0 L_LO
pmos VDD MP0 n0
pin L_LO 3
route n0 5
