# split_gat_b_half: split column with its gate contacts one and a half tracks apart
nmos VSS MN0 Y
pmos VDD MP0 Y
gate MN0 4
gate MP0 5.5
pin A 4
pin B 6
pin Y 5
wire A 4 0 0
wire B 6 0 0
wire Y 5 0> 0>
sites 5
