# corner to corner: 0.06 um across and 0.08 um up, 0.10 um apart
A 0.00 0.00 1.00 0.24
B 1.06 0.32 2.00 0.56
