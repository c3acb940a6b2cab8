# rail_wrong_row layout plan
nmos VSS MN1 n0 MN0 Y
pmos VSS MP1 Y MP0 VDD
pin A 4
pin B 4
pin Y 5
