# a line of four fields
A 0.00 1.56 1.00 1.80
B 0.00 1.97 1.00
