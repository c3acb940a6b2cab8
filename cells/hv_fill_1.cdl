* hv_fill_1: rails and bands, no devices
.SUBCKT hv_fill_1 VDD VSS
.ENDS
