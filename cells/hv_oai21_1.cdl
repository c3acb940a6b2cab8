* hv_oai21_1: OR-AND-invert, Y = !((A1 | A2) & B1), drive 1
.SUBCKT hv_oai21_1 A1 A2 B1 Y VDD VSS
MN0 n0 A1 VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN1 n0 A2 VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN2 Y B1 n0 VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 Y A1 p0 VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP1 p0 A2 VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP2 Y B1 VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
