# Limits with a resistor corner named as in the kit's file names
kind = "analog"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "typical"
cap = "high"
