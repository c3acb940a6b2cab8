# drop_track_1_5: a vertical strip reaching halfway between tracks 1 and 2
nmos VSS MN0 Y
pmos VDD MP0 Y
gate MN0 4
gate MP0 6
pin A 4
pin B 6
pin Y 2
wire A 4 0 0
wire B 6 0 0
wire Y 2 0> 0>
wire Y 8 0> 0>
drop Y 0> 1.5 8
sites 5
