* hv_inv_1 with the PMOS W 0.95 % above the drawn 2.00 um, just inside the 1 % tolerance (must pass)
.SUBCKT hv_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.019u l=0.50u m=1
.ENDS
