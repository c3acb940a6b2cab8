# two bars of different nets 0.17 um apart, 0.01 um below M1.b
A 0.00 1.56 1.00 1.80
B 0.00 1.97 1.00 2.21
