# gate_near_edge layout plan
nmos VSS MN0 Y
pmos VDD MP0 Y
sites 4
columns 0.635
pin A 4
pin Y 6
