* hv_inv_1 with the NMOS L 1.17 % above the drawn 0.60 um, just past the 1 % tolerance (must fail)
.SUBCKT hv_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.607u m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
