* hv_mux2_1: 2-input multiplexer, X = S ? A1 : A0, drive 1: an inverter on S gives sn, an AOI22 of (A1, S) and (A0, sn) gives y, and an inverter drives X from y
.SUBCKT hv_mux2_1 A0 A1 S X VDD VSS
MN0 sn S VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 sn S VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MN1 y A1 n1 VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN2 n1 S VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN3 y A0 n2 VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN4 n2 sn VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP1 p1 A1 VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP2 p1 S VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP3 y A0 p1 VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MP4 y sn p1 VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MN5 X y VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP5 X y VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
