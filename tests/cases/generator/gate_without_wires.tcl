# gate_without_wires: gate contact in a plan that leaves the wiring to the generator
nmos VSS MN0 Y
pmos VDD MP0 Y
gate MN0 4
pin A 4
pin Y 6
