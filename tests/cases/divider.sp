Resistor divider
V1 in 0 1.8
R1 in out 10k
R2 out 0 20k

.control
op
let vout_v = v(out)
let idd_ua = -i(V1) * 1e6
print vout_v
print idd_ua
.endc
.end
