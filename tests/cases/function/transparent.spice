* transparent: a hv_dfrbp_1 whose Q follows D at once, with no clock or reset
.subckt hv_dfrbp_1 D CLK RESET_B Q Q_N VDD VSS
XMN0 dn D VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
XMP0 dn D VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
XMN1 Q dn VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
XMP1 Q dn VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
XMN2 Q_N Q VSS VSS sg13_hv_nmos w=0.80u l=0.60u m=1
XMP2 Q_N Q VDD VDD sg13_hv_pmos w=2.00u l=0.50u m=1
.ends
