Divider with an unknown cell
V1 in 0 1.8
R1 in out 10k
X2 out 0 nosuchcell

.control
op
print v(out)
.endc
.end
