* hv_aoi21_1: AND-OR-invert, Y = !((A1 & A2) | B1), drive 1
.SUBCKT hv_aoi21_1 A1 A2 B1 Y VDD VSS
MN0 Y A1 n0 VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN1 n0 A2 VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN2 Y B1 VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 n1 A1 VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP1 n1 A2 VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP2 Y B1 n1 VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
