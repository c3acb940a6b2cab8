* stack_net_not_in_cdl: NAND stack whose plan names a series node the CDL lacks
.SUBCKT stack_net_not_in_cdl A B Y VDD VSS
MN0 Y A n0 VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN1 n0 B VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP1 Y B VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
