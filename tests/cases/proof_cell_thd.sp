* khn_lpf harmonic distortion at 5 Hz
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

* input into X, output into 0.9 V
iin 0 x dc 0 sin(0 0 5)
vout out 0 0.9
xdut x out vbf vbp vcp vcn vbn vdd 0 khn_lpf

* G seeded at Y
.nodeset v(xdut.g)={yseed}

.control
set num_threads=1
option noinit
set vcp_run = 0.19
set modulation = 0.2
alter vcp = $vcp_run
echo "vcp_v = $vcp_run"
echo "modulation = $modulation"

* Seed G at the Y of a first operating point
op
let yfirst = v(xdut.y)
echo "y_seed_v = $&yfirst"
alterparam yseed = $&yfirst
reset

* operating point with IN at zero
alter vcp = $vcp_run
op
let ibf = -i(vdd) - i(vcp) - 2*i(vcn)
let ibf_ua = 1e6*ibf
let dg = 1000*abs(v(xdut.g) - v(xdut.y))
echo "ibf_ua = $&ibf_ua"
echo "g_op_mv = $&dg"
set gsettle = $&dg
let amp = $modulation*ibf
set amp = $&amp

* Run 6 periods from the operating point, so that its first sample shows where the transient started
alter @iin[sin] = [ 0 $amp 5 ]
tran 0.5m 1.2 0 0.5m
let dg = 1000*abs(v(xdut.g)[0] - v(xdut.y)[0])
echo "g_tran_mv = $&dg"
if dg > $gsettle
  set gsettle = $&dg
end
echo "g_settle_mv = $gsettle"

* largest distance of G from Y over the last period
let yg = 1000*abs(v(xdut.y) - v(xdut.g))
meas tran yg_max_mv max yg from=1.0 to=1.2

* harmonics over the last two periods
linearize i(vout)
let t = time
let y = i(vout)
let last = length(y) - 1
let first = last - 800
let y = y[first, last - 1]
let t = t[first, last - 1]
let w = 2*pi*5
let a1 = mean(y*cos(w*t))
let b1 = mean(y*sin(w*t))
let fundamental = sqrt(a1*a1 + b1*b1)
let harm = 0
let k = 2
while k <= 10
  let ak = mean(y*cos(k*w*t))
  let bk = mean(y*sin(k*w*t))
  let hk = ak*ak + bk*bk
  if k = 2
    let h2 = 100*sqrt(hk)/fundamental
  end
  if k = 3
    let h3 = 100*sqrt(hk)/fundamental
  end
  let harm = harm + hk
  let k = k + 1
end
let thd = 100*sqrt(harm)/fundamental
let tspan = t[length(t) - 1] - t[0]
echo "span_s = $&tspan"
echo "thd_pct = $&thd"
echo "h2_pct = $&h2"
echo "h3_pct = $&h3"
.endc
.end
