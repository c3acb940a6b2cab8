# the typical corner given again with another VDD
include = "tests/cases/corners/limits.toml"

[[corner]]
name = "typ_3p30V_25C"
vdd = 3.6
