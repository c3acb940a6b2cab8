# a VDD that is no number
[[corner]]
name = "fast_3p60V_m40C"
process = "ff"
vdd = 3.6V
temp = -40
