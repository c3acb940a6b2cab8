# no_route layout plan
nmos VSS MN0 n0
pmos VDD MP0 L_HI
pin L_HI 6

