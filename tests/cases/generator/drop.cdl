* drop: a vertical strip joining two bars of one net
.SUBCKT drop A B Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.50u l=0.60u m=1
MP0 Y B VDD VDD sg13_hv_pmos w=1.00u l=0.50u m=1
.ENDS
