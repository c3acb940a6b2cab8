# plan_garbled layout plan
nmos VSS MN0 Y
pmos VDD MP0 Y
pin A 4
pin Y 6
strap Y 3
