* hv_fill_2: rails and bands, no devices
.SUBCKT hv_fill_2 VDD VSS
.ENDS
