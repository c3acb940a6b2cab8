* hv_inv_1 with a garbled length on MN0, the letter O for a zero (must fail to read)
.SUBCKT hv_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.80u l=O.60u m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
