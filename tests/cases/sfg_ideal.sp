* KHN signal-flow graph from ideal blocks, unequal cells
.param psi1 = 100
.param psi2 = 150
.param h = 1
.param a1 = 3
.param a0 = 2
.param hbp = 2

* input
vin in 0 dc 0 ac 1

* adder 1 and the two lossy integrators psi/(s + psi)
bu u 0 v = h*v(in) - a1*v(y1) - a0*v(y2)
e1 n1 0 u 0 1
r1 n1 y1 1
c1 y1 0 {1/psi1}
e2 n2 0 y1 0 {hbp}
r2 n2 y2 1
c2 y2 0 {1/psi2}
bbp bp 0 v = v(y1) - v(y2)/hbp

.control
set num_threads=1
ac dec 2000 0.01 1000
let lp = v(y2)
let turn = -(cph(lp) - cph(lp)[0])
meas ac f0_hz when turn=1.5707963 cross=1
let mag = abs(lp)
meas ac lp_f0 find mag at=f0_hz
let lp_dc = mag[0]
let q = lp_f0/lp_dc
echo "q = $&q"
meas ac bp_f0 find vdb(bp) at=f0_hz
meas ac bp_1 find vdb(bp) at=1
let bp_reject = bp_f0 - bp_1
echo "bp_reject_db = $&bp_reject"
.endc
.end
