# a configuration with no corner at all
kind = "cells"

[library]
cells = ["hv_inv_1"]
