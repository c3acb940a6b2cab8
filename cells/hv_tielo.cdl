* hv_tielo: constant 0; MP0 holds the gate of MN0 high
.SUBCKT hv_tielo L_LO VDD VSS
MN0 L_LO n0 VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 n0 n0 VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
