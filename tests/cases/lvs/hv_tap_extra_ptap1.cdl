* hv_tap with a second ptap1 card, where the layout has one substrate tie (must fail on the tie count)
.SUBCKT hv_tap VDD VSS
XR0 VDD VDD ntap1 w=0.68u l=2.00u
XR1 VSS VSS ptap1 w=1.31u l=0.80u
XR2 VSS VSS ptap1 w=1.31u l=0.80u
.ENDS
