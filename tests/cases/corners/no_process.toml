# a corner of our own without its process
include = "tests/cases/corners/limits.toml"

[[corner]]
name = "fast_3p60V_m40C"
vdd = 3.6
temp = -40
