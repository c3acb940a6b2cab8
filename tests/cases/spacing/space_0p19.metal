# two bars of different nets 0.19 um apart, 0.01 um above M1.b
A 0.00 1.56 1.00 1.80
B 0.00 1.99 1.00 2.23
