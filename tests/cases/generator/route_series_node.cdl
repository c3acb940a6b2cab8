* route_series_node: NAND whose plan routes the uncontacted series node
.SUBCKT route_series_node A B Y VDD VSS
MN0 Y A n0 VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN1 n0 B VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP1 Y B VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
