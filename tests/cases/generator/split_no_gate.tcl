# split_no_gate: split column whose PMOS part has no gate contact
nmos VSS MN0 Y
pmos VDD MP0 Y
gate MN0 4
pin A 4
pin B 6
pin Y 5
wire A 4 0 0
wire B 6 0 0
wire Y 5 0> 0>
sites 5
