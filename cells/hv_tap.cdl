* hv_tap: well and substrate ties, no logic
.SUBCKT hv_tap VDD VSS
XR0 VDD VDD ntap1 w=0.68u l=2.00u
XR1 VSS VSS ptap1 w=1.31u l=0.80u
.ENDS
