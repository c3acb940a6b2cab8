* no_route: tie-high cell whose gate net n0 has no route
.SUBCKT no_route L_HI VDD VSS
MN0 n0 n0 VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 L_HI n0 VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
