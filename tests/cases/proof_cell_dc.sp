* khn_lpf DC output current against M1
.param yseed = 0.85

* bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcp vcp 0 0.19
vcn vcn 0 0.25
ibn vddb vbn 1u
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
ibp vbp 0 2u
xdp vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
ibf vddb vbf 1u
xdf1 vbf vbf nbf 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xdf2 nbf nbf 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1

* IN at zero, OUT held at vout
iin 0 x dc 0
vout out 0 0.9
xdut x out vbf vbp vcp vcn vbn vdd 0 khn_lpf

* G seeded at Y
.nodeset v(xdut.g)={yseed}

.control
set num_threads=1
option noinit
set vcp_run = 0.19
set vout_run = 0.9
alter vcp = $vcp_run
alter vout = $vout_run
echo "vcp_v = $vcp_run"
echo "vout_v = $vout_run"

* Seed G at the Y of a first operating point
op
let yfirst = v(xdut.y)
echo "y_seed_v = $&yfirst"
alterparam yseed = $&yfirst
reset

* operating point of the figures, with the sources set again after the reset
alter vcp = $vcp_run
alter vout = $vout_run
op
let im1 = @m.xdut.xm1a.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm1b.msky130_fd_pr__nfet_01v8[id]
let iout = -i(vout)
let dc_err = 100*(iout/im1 - 1)
let ibf = -i(vdd) - i(vcp) - 2*i(vcn)
let ibf_ua = 1e6*ibf
let im1_ua = 1e6*im1
let iout_ua = 1e6*iout
let vy = v(xdut.y)
let vx = v(x)
let voc = v(xdut.oc)
let dg = 1000*abs(v(xdut.g) - v(xdut.y))
echo "dc_err_pct = $&dc_err"
echo "im1_ua = $&im1_ua"
echo "iout_ua = $&iout_ua"
echo "ibf_ua = $&ibf_ua"
echo "y_v = $&vy"
echo "x_v = $&vx"
echo "oc_v = $&voc"
echo "g_settle_mv = $&dg"
.endc
.end
