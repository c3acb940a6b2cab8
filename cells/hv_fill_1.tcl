# hv_fill_1 layout plan
kind fill
sites 1
