Divider with a measure that finds nothing
V1 in 0 1.8
R1 in out 10k
R2 out 0 20k

.control
dc v1 0 1.8 0.1
meas dc vin_at_5v when v(out)=5
let vout = v(out)
meas dc vout_max max vout
.endc
.end
