* hv_buf_2 with m dropped: MN1 and MP1 read as one finger each, where the layout has two (must fail)
.SUBCKT hv_buf_2 A X VDD VSS
MN0 n0 A VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN1 X n0 VSS VSS sg13_hv_nmos w=0.80u l=0.60u
MP0 n0 A VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP1 X n0 VDD VDD sg13_hv_pmos w=2.00u l=0.50u
.ENDS
