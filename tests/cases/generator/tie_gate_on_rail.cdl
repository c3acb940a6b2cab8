* tie_gate_on_rail: tie-high cell whose output device has its gate on VSS
.SUBCKT tie_gate_on_rail L_HI VDD VSS
MN0 n0 n0 VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 L_HI VSS VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
