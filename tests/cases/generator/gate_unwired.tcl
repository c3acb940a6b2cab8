# gate_unwired: gate contact whose net has no wire
nmos VSS MN0 Y
pmos VDD MP0 Y
gate MN0 4
gate MP0 6
pin A 4
pin B 6
pin Y 5
wire B 6 0 0
wire Y 5 0> 0>
sites 5
