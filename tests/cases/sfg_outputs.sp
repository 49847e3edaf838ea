* KHN signal-flow graph with lossy integrators, ideal blocks
.param psi = {2*3.14159265359*20/sqrt(8)}
.param a1 = 2
.param a0 = 5
.param hbp = 1

* input
vin in 0 dc 0 ac 1

* adder 1 and the two lossy integrators L = psi/(s + psi)
bu u 0 v = v(in) - a1*v(y1) - a0*v(y2)
e1 n1 0 u 0 1
r1 n1 y1 1
c1 y1 0 {1/psi}
e2 n2 0 y1 0 {hbp}
r2 n2 y2 1
c2 y2 0 {1/psi}

* outputs as the plan takes them
bhp hp 0 v = v(u)
bbp bp 0 v = v(y1)
* outputs with the zeros at DC
bhpz hpz 0 v = v(u) - 2*v(y1) + v(y2)/hbp
bbpz bpz 0 v = v(y1) - v(y2)/hbp

.control
set num_threads=1
ac dec 100 0.1 2000
meas ac hp_1 find vdb(hp) at=1
meas ac hp_hf find vdb(hp) at=1000
meas ac bp_1 find vdb(bp) at=1
meas ac bp_f0 find vdb(bp) at=20
meas ac hpz_1 find vdb(hpz) at=1
meas ac hpz_hf find vdb(hpz) at=1000
meas ac bpz_1 find vdb(bpz) at=1
meas ac bpz_f0 find vdb(bpz) at=20
let hp_rej = hp_hf - hp_1
let bp_rej = bp_f0 - bp_1
let hpz_rej = hpz_hf - hpz_1
let bpz_rej = bpz_f0 - bpz_1
echo "hp_rejection_db = $&hp_rej"
echo "bp_rejection_db = $&bp_rej"
echo "hpz_rejection_db = $&hpz_rej"
echo "bpz_rejection_db = $&bpz_rej"
.endc
.end
