# a process that the kit's corner file has no section for
[[corner]]
name = "fast_3p60V_m40C"
process = "xx"
vdd = 3.6
temp = -40
