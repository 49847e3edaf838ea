Divider with an unknown vector
V1 in 0 1.8
R1 in out 10k
R2 out 0 20k

.control
op
let vout_v = vbad * 2
print vout_v
.endc
.end
