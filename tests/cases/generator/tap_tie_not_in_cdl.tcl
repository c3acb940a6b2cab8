# tap_tie_not_in_cdl layout plan
kind tap
sites 4
tie ntap1
tie ptap1
