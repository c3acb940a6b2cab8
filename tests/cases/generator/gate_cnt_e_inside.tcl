# gate_cnt_e_inside: gate contact on track 3 over an NMOS 0.70 um wide
nmos VSS MN0 Y
pmos VDD MP0 Y
gate MN0 3
gate MP0 6
pin A 3
pin B 6
pin Y 5
wire A 3 0 0
wire B 6 0 0
wire Y 5 0> 0>
sites 5
