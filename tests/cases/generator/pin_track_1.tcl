# pin_track_1 layout plan
nmos VSS MN0 Y
pmos VDD MP0 Y
pin A 1
pin Y 6
