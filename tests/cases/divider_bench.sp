Resistor divider bench
V1 in 0 {vdd}
R1 in out 10k
R2 out 0 20k tc1=0.01

.control
op
let vout_v = v(out)
print vout_v
.endc
.end
