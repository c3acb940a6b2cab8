# the same shapes, the nearer pair last
C 1.00 2.10 2.00 2.34
A 1.00 1.56 2.00 1.80
B 2.20 1.56 3.00 1.80
