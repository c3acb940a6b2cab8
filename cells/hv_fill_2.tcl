# hv_fill_2 layout plan
kind fill
sites 2
