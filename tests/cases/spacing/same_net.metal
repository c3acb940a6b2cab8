# two pieces of one net 0.05 um apart and a second net 0.25 um away:
# only shapes of different nets are measured
A 0.00 1.56 1.00 1.80
A 0.00 1.85 1.00 2.09
B 1.25 1.56 2.00 1.80
