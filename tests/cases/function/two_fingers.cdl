* two_fingers: an NMOS of two fingers beside one of one finger, the second card continued
.SUBCKT two_fingers D1 D2 G VSS
MN0 D1 G VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
MN1 D2 G VSS VSS sg13_hv_nmos
+ w=0.80u l=0.60u m=2
.ENDS
