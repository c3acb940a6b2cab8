# hv_tap layout plan
kind tap
sites 4
