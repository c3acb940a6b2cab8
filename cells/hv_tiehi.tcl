# hv_tiehi layout plan
nmos VSS MN0 n0
pmos VDD MP0 L_HI
pin L_HI 6
route n0 4
