# A sign-off configuration with the two corners of the limits alone
include = "signoff/zeox.limits.toml"

[[corner]]
name = "typ_3p30V_25C"
lib = ["build/lib/zeox_hv_typ_3p30V_25C.lib"]

[[corner]]
name = "slow_3p00V_125C"
lib = ["build/lib/zeox_hv_slow_3p00V_125C.lib"]
