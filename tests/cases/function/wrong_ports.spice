* wrong_ports: hv_dfrbp_1 with CLK and D swapped in its port list
.subckt hv_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS
.ends
