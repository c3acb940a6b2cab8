* hv_inv_2: inverter, drive 2
.SUBCKT hv_inv_2 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=2
MP0 Y A VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=2
.ENDS
