* hv_buf_2 with the NMOS joined: twice its W with m = 1, where the layout has two fingers of 0.80 um (must fail)
.SUBCKT hv_buf_2 A X VDD VSS
MN0 n0 A VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN1 X n0 VSS VSS sg13_hv_nmos w=1.60u l=0.60u m=1
MP0 n0 A VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP1 X n0 VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=2
.ENDS
