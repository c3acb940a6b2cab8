# net_not_in_cdl layout plan
nmos VSS MN0 Y
pmos VDD MP0 Y
pin A 4
pin Y 6
pin Z 8
