* hv_inv_1 with the body of MN0 on VDD, the wrong rail: cell mode drops the body and passes, array mode must fail
.SUBCKT hv_inv_1 A Y VDD VSS
MN0 Y A VSS VDD sg13_hv_nmos w=0.80u l=0.60u m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ENDS
