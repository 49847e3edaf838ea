# Design file whose [size] table is cut off
[bias]
ib = 1e-6
[size
gain_units = { a1 = [1, 8] }
