* nmos_short: NMOS 0.005 um shorter than the template draws
.SUBCKT nmos_short A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.595u m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
