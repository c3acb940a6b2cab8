* hv_inv_4: inverter, drive 4
.SUBCKT hv_inv_4 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=4
MP0 Y A VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=4
.ENDS
