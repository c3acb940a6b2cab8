* hv_nand3_1: 3-input NAND, drive 1
.SUBCKT hv_nand3_1 A B C Y VDD VSS
MN0 Y A n0 VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN1 n0 B n1 VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN2 n1 C VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP1 Y B VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP2 Y C VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
