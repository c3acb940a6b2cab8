# hv_tap layout plan
kind tap
sites 4
tie ntap1
tie ptap1
