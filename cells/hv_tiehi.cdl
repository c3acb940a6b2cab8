* hv_tiehi: constant 1; MN0 holds the gate of MP0 low
.SUBCKT hv_tiehi L_HI VDD VSS
MN0 n0 n0 VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 L_HI n0 VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
