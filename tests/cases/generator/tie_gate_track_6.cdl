* tie_gate_track_6: tie-high cell whose gate net n0 is routed on track 6, above the gate contact tracks
.SUBCKT tie_gate_track_6 L_HI VDD VSS
MN0 n0 n0 VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 L_HI n0 VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
