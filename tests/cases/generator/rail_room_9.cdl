* rail_room_9: AOI21 whose route n1 on track 9 leaves the middle VDD contact room for two cuts
.SUBCKT rail_room_9 A1 A2 B1 Y VDD VSS
MN0 Y A1 n0 VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN1 n0 A2 VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN2 Y B1 VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 n1 A1 VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP1 n1 A2 VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP2 Y B1 n1 VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
