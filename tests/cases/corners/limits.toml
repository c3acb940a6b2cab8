# two locked corners, as a limits file gives them
kind = "cells"

[[corner]]
name = "typ_3p30V_25C"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "slow_3p00V_125C"
process = "ss"
vdd = 3.0
temp = 125
