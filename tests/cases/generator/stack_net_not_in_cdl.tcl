# stack_net_not_in_cdl layout plan
nmos VSS MN1 n9 MN0 Y
pmos VDD MP1 Y MP0 VDD
pin A 4
pin B 4
pin Y 5
