# Limits whose corners set the resistor and capacitor corners apart
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_high_low"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "low"

[[corner]]
name = "ff_low_high"
process = "ff"
vdd = 1.8
temp = 85
res = "low"
cap = "high"
