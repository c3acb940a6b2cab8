* pmos_short: PMOS 0.005 um shorter than the template draws
.SUBCKT pmos_short A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.00u l=0.495u m=1
.ENDS
