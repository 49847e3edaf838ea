# Limits with an unknown capacitor corner
kind = "analog"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 85
res = "low"
cap = "lowest"
