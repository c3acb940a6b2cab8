* hv_inv_1 with its VSS port renamed GND, which the array writer cannot put on the rail (must fail)
.SUBCKT hv_inv_1 A Y VDD GND
MN0 Y A GND GND sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
