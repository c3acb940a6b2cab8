* strap_twice: a device strapped twice
.SUBCKT strap_twice A X VDD VSS
MN0 n0 A VSS VSS sg13_hv_nmos w=0.50u l=0.60u m=1
MP0 n0 A VDD VDD sg13_hv_pmos w=1.00u l=0.50u m=1
MN1 X n0 VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=2
MP1 X n0 VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=2
.ENDS
