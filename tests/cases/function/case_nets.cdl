* case_nets: a port D and an inner net d, which SPICE reads as one net
.SUBCKT case_nets D Y VDD VSS
MN0 d D VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 d D VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
MN1 Y d VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP1 Y d VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
