* hv_tap without its ptap1 card: against the drawn tap it must fail on the tie count; against
* a tap drawn without its substrate tie the counts agree, and the NMOS bodies must fail
.SUBCKT hv_tap VDD VSS
XR0 VDD VDD ntap1 w=0.68u l=2.00u
.ENDS
