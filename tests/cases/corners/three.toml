# the two corners of the include with their Liberty, and a third of our own
include = "tests/cases/corners/limits.toml"

[library]
cells = ["hv_inv_1"]

[[corner]]
name = "typ_3p30V_25C"
lib = ["build/lib/zeox_hv_typ_3p30V_25C.lib"]

[[corner]]
name = "slow_3p00V_125C"
lib = ["build/lib/zeox_hv_slow_3p00V_125C.lib"]

[[corner]]
name = "fast_3p60V_m40C"
process = "ff"
vdd = 3.6
temp = -40
lib = ["build/lib/zeox_hv_fast_3p60V_m40C.lib"]
