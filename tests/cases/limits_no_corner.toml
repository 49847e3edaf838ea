# Limits without corners
kind = "analog"
kit = "sky130"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 100
unit = "uA"
