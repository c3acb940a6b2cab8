* hv_inv_1 with the PMOS split: half its W with m = 2, where the layout has one finger of 2.00 um (must fail)
.SUBCKT hv_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.00u l=0.50u m=2
.ENDS
