* hv_nor2_1: 2-input NOR, drive 1
.SUBCKT hv_nor2_1 A B Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN1 Y B VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 n0 A VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP1 Y B n0 VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
