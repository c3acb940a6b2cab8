# A is 0.20 um from B and 0.30 um from C; the nearer pair comes first
A 1.00 1.56 2.00 1.80
B 2.20 1.56 3.00 1.80
C 1.00 2.10 2.00 2.34
