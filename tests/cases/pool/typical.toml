# the typical corner alone
[[corner]]
name = "typ_3p30V_25C"
process = "tt"
vdd = 3.3
temp = 25
