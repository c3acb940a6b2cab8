# wire_track_1_5: wire halfway between tracks 1 and 2
nmos VSS MN0 Y
pmos VDD MP0 Y
gate MN0 4
gate MP0 6
pin A 4
pin B 6
pin Y 5
wire A 4 0 0
wire B 6 0 0
wire Y 5 0> 0>
wire Y 1.5 0> 0>
sites 5
