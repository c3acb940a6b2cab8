* tap_tie_not_in_cdl: tap whose CDL has no ptap1 card for the plan's ptap
.SUBCKT tap_tie_not_in_cdl VDD VSS
XR0 VDD VDD ntap1 w=0.68u l=2.00u
.ENDS
