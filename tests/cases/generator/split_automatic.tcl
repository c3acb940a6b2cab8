# split_automatic: split column in a plan the generator wires
nmos VSS MN0 Y
pmos VDD MP0 Y
pin A 4
pin B 5
pin Y 6
