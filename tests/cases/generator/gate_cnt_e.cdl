* gate_cnt_e: gate contact on track 3 over an NMOS 0.705 um wide
.SUBCKT gate_cnt_e A B Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos w=0.705u l=0.60u m=1
MP0 Y B VDD VDD sg13_hv_pmos w=1.00u l=0.50u m=1
.ENDS
