# an include that is not there
include = "tests/cases/corners/absent.toml"

[[corner]]
name = "fast_3p60V_m40C"
process = "ff"
vdd = 3.6
temp = -40
