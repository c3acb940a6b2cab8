* hv_dfrbp_2: D flip-flop, rising edge, active-low reset, drive 2 at Q and Q_N; the devices that drive only gates of the cell are 0.50/1.00 um, because the narrower Activ leaves tracks 3 to 8 free for its wiring
.SUBCKT hv_dfrbp_2 D CLK RESET_B Q Q_N VDD VSS
MN0 cn CLK VSS VSS sg13_hv_nmos w=0.50u l=0.60u m=1
MP0 cn CLK VDD VDD sg13_hv_pmos w=1.00u l=0.50u m=1
MN1 cp cn VSS VSS sg13_hv_nmos w=0.50u l=0.60u m=1
MP1 cp cn VDD VDD sg13_hv_pmos w=1.00u l=0.50u m=1
MN2 a cn D VSS sg13_hv_nmos w=0.50u l=0.60u m=1
MP2 a cp D VDD sg13_hv_pmos w=1.00u l=0.50u m=1
MN3 b a n1 VSS sg13_hv_nmos w=0.50u l=0.60u m=1
MN4 n1 RESET_B VSS VSS sg13_hv_nmos w=0.50u l=0.60u m=1
MP3 b a VDD VDD sg13_hv_pmos w=1.00u l=0.50u m=1
MP4 b RESET_B VDD VDD sg13_hv_pmos w=1.00u l=0.50u m=1
MN5 n2 cp VSS VSS sg13_hv_nmos w=0.50u l=0.60u m=1
MN6 a b n2 VSS sg13_hv_nmos w=0.50u l=0.60u m=1
MP5 p2 cn VDD VDD sg13_hv_pmos w=1.00u l=0.50u m=1
MP6 a b p2 VDD sg13_hv_pmos w=1.00u l=0.50u m=1
MN7 c cp b VSS sg13_hv_nmos w=0.50u l=0.60u m=1
MP7 c cn b VDD sg13_hv_pmos w=1.00u l=0.50u m=1
MN8 dn c VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP8 dn c VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MN9 c cn n3 VSS sg13_hv_nmos w=0.50u l=0.60u m=1
MN10 n3 dn n4 VSS sg13_hv_nmos w=0.50u l=0.60u m=1
MN11 n4 RESET_B VSS VSS sg13_hv_nmos w=0.50u l=0.60u m=1
MP9 c cp p3 VDD sg13_hv_pmos w=1.00u l=0.50u m=1
MP10 p3 dn VDD VDD sg13_hv_pmos w=1.00u l=0.50u m=1
MP11 p3 RESET_B VDD VDD sg13_hv_pmos w=1.00u l=0.50u m=1
MN12 Q c VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=2
MP12 Q c VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=2
MN13 Q_N dn VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=2
MP13 Q_N dn VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=2
.ENDS
