# shapes of one net only
A 0.00 1.56 1.00 1.80
A 0.00 1.97 1.00 2.21
