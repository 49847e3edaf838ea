* KHN signal-flow graph of three sized khn_lpf cells with ideal mirrors
.param yseed1 = 0.85
.param yseed2 = 0.85
.param yseed3 = 0.85
.param h = 1
.param a1 = 2
.param a0 = 5
.param hbp = 1
.param vcp_run = 0.05
.param vcn_run = 0.25
.param vout_run = 0.9
.param i_vbn = 1e-6
.param w_vbn = 4
.param l_vbn = 2
.param i_vbp = 2e-6
.param i_vbf = 1e-6
.param w_vbf_upper = 4
.param l_vbf_upper = 1
.param w_vbf_lower = 16
.param l_vbf_lower = 4

* bias, with the VBP diode's units, the gate loads and the wiring on each G added by the bench
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcp vcp 0 {vcp_run}
vcn vcn 0 {vcn_run}
ibn vddb vbn {i_vbn}
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w={w_vbn} l={l_vbn} nf=1
ibp vbp 0 {i_vbp}
ibf vddb vbf {i_vbf}
xdf1 vbf vbf nbf 0 sky130_fd_pr__nfet_01v8 w={w_vbf_upper} l={l_vbf_upper} nf=1
xdf2 nbf nbf 0 0 sky130_fd_pr__nfet_01v8 w={w_vbf_lower} l={l_vbf_lower} nf=1

* LPF-1, LPF-2 and LPF-3, each OUT held at VOUT through its own sense source
xl1 x1 out1 vbf vbp vcp vcn vbn vdd 0 khn_lpf
xl2 x2 out2 vbf vbp vcp vcn vbn vdd 0 khn_lpf
xl3 x3 out3 vbf vbp vcp vcn vbn vdd 0 khn_lpf
vout1 out1 0 {vout_run}
vout2 out2 0 {vout_run}
vout3 out3 0 {vout_run}

* input mirror H
iin 0 in dc 0 ac 1
vin in 0 0
fh 0 x1 vin {h}

* adder 1, -a1 y1 - a0 y2 with y_k = I(OUT_k) - I(OUT_3)
fa1 0 x1 vout1 {a1}
fa1r 0 x1 vout3 {-a1}
fa0 0 x1 vout2 {a0}
fa0r 0 x1 vout3 {-a0}

* adder 2, HBP y1
fbp 0 x2 vout1 {-hbp}
fbpr 0 x2 vout3 {hbp}

* G of each cell seeded at its Y
.nodeset v(xl1.g)={yseed1} v(xl2.g)={yseed2} v(xl3.g)={yseed3}

.control
set num_threads=1
option noinit
set f_start = 1m
echo "f_start_hz = $f_start"

* Seed every G at its Y from a first operating point
op
let y1 = v(xl1.y)
let y2 = v(xl2.y)
let y3 = v(xl3.y)
alterparam yseed1 = $&y1
alterparam yseed2 = $&y2
alterparam yseed3 = $&y3
reset

* operating point with IN at zero
op
let vcpv = v(vcp)
echo "vcp_v = $&vcpv"
let dg = 1000*abs(v(xl1.g) - v(xl1.y))
let dg2 = 1000*abs(v(xl2.g) - v(xl2.y))
let dg3 = 1000*abs(v(xl3.g) - v(xl3.y))
if dg2 > dg
  let dg = dg2
end
if dg3 > dg
  let dg = dg3
end
set gsettle = $&dg
echo "g_op_mv = $&dg"

* Supply of the cells alone, and each cell's output current into its sense source
let idd = -1e6*i(vdd)
let iout1 = -1e6*i(vout1)
let iout2 = -1e6*i(vout2)
let iout3 = -1e6*i(vout3)
echo "idd_ua = $&idd"
echo "iout1_ua = $&iout1"
echo "iout2_ua = $&iout2"
echo "iout3_ua = $&iout3"

* LP = y2, f0 at a 90 degree turn of its phase from DC
ac dec 100 $f_start 10k
let lp = i(vout3) - i(vout2)
let mag = abs(lp)
let phase = cph(lp)
let turn = abs(phase - phase[0])
let f0_hz = 0
meas ac f0_hz when turn=1.57079632679 cross=1
let f0 = f0_hz
if f0 > 0
  meas ac lp_f0 find mag at=$&f0
  let q = lp_f0/mag[0]
  echo "q = $&q"
end
let dc = mag[0]
echo "lp_dc = $&dc"

* Read G - Y from the devices, which hold the operating point that the AC run solved for itself
let dg = 1000*abs(@m.xl1.xoa.msky130_fd_pr__nfet_01v8[vgs] - @m.xl1.xm1a.msky130_fd_pr__nfet_01v8[vgs])
let dg2 = 1000*abs(@m.xl2.xoa.msky130_fd_pr__nfet_01v8[vgs] - @m.xl2.xm1a.msky130_fd_pr__nfet_01v8[vgs])
let dg3 = 1000*abs(@m.xl3.xoa.msky130_fd_pr__nfet_01v8[vgs] - @m.xl3.xm1a.msky130_fd_pr__nfet_01v8[vgs])
if dg2 > dg
  let dg = dg2
end
if dg3 > dg
  let dg = dg3
end
echo "g_ac_mv = $&dg"
if dg > $gsettle
  set gsettle = $&dg
end
echo "g_settle_mv = $gsettle"
.endc
.end
