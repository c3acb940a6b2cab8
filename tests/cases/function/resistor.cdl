* resistor: a card of a kind that the copy does not read
.SUBCKT resistor A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
R0 Y VDD 10k
.ENDS
