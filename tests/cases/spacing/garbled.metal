# a coordinate that is no number
A 0.00 1.56 1.00 1.80
B 0.00 1.97 l.00 2.21
