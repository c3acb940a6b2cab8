* Cards for the reader delegate's own test: well ties from VDD to a well net W1 and from a
* second well net W2 to W1, both named before the PMOS bodies that sit on them, a PMOS with
* m = 2, and an NMOS with no m
.SUBCKT reader_cards A Y VDD VSS
XR0 VDD W1 ntap1 w=0.68u l=2.00u
XR2 W2 W1 ntap1 w=0.68u l=2.00u
MP0 Y A VDD W1 sg13_hv_pmos w=1.00u l=0.50u m=2
MP1 Y A VDD W2 sg13_hv_pmos w=3.00u l=0.50u m=1
MN0 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.60u
XR1 VSS VSS ptap1 w=1.31u l=0.80u
.ENDS
