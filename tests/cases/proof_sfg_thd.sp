* KHN signal-flow graph distortion, three khn_lpf cells with ideal mirrors
.param yseed1 = 0.85
.param yseed2 = 0.85
.param yseed3 = 0.85
.param h = 1
.param a1 = 2
.param a0 = 5
.param hbp = 1

* bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcp vcp 0 0.18
vcn vcn 0 0.25
ibn vddb vbn 1u
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
ibp vbp 0 2u
xdp vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
ibf vddb vbf 1u
xdf1 vbf vbf nbf 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xdf2 nbf nbf 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1

* LPF-1, LPF-2 and LPF-3, each OUT held at 0.9 V through its own sense source
xl1 x1 out1 vbf vbp vcp vcn vbn vdd 0 khn_lpf
xl2 x2 out2 vbf vbp vcp vcn vbn vdd 0 khn_lpf
xl3 x3 out3 vbf vbp vcp vcn vbn vdd 0 khn_lpf
vout1 out1 0 0.9
vout2 out2 0 0.9
vout3 out3 0 0.9

* input mirror H
iin 0 in dc 0 sin(0 0 5)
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
set vcp_run = 0.18
set amplitude = 5e-07
set hlp = 0.5
set hbpo = 0.5
set output_list = ( lp bp )
set hz_list = ( 5 20 )
set periods = 8
set record = 2
* Keep 400 steps a period. 1600 steps with reltol ten times tighter moved every figure by under 0.1 %.
set samples = 400
alter vcp = $vcp_run
echo "vcp_v = $vcp_run"
echo "amplitude_a = $amplitude"
echo "periods = $periods"
echo "samples = $samples"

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
alter vcp = $vcp_run
op
let dg = 1000*abs(v(xl1.g) - v(xl1.y))
let dg2 = 1000*abs(v(xl2.g) - v(xl2.y))
let dg3 = 1000*abs(v(xl3.g) - v(xl3.y))
if dg2 > dg
  let dg = dg2
end
if dg3 > dg
  let dg = dg3
end
echo "g_op_mv = $&dg"
set gsettle = $&dg

foreach output $output_list
  set hz = $hz_list[1]
  shift hz_list
  echo "{$output}_hz = $hz"

  * Run from the operating point, so that the first sample shows where the transient started
  let step = 1/($hz*$samples)
  let stop = $periods/$hz
  set step = $&step
  set stop = $&stop
  alter @iin[sin] = [ 0 $amplitude $hz ]
  tran $step $stop 0 $step
  let dg = 1000*abs(v(xl1.g)[0] - v(xl1.y)[0])
  let dg2 = 1000*abs(v(xl2.g)[0] - v(xl2.y)[0])
  let dg3 = 1000*abs(v(xl3.g)[0] - v(xl3.y)[0])
  if dg2 > dg
    let dg = dg2
  end
  if dg3 > dg
    let dg = dg3
  end
  echo "{$output}_g_tran_mv = $&dg"
  if dg > $gsettle
    set gsettle = $&dg
  end

  * largest distance of G from Y over the recorded periods
  let yg = 1000*abs(v(xl1.y) - v(xl1.g))
  let yg2 = 1000*abs(v(xl2.y) - v(xl2.g))
  let from = ($periods - $record)/$hz
  meas tran {$output}_across1_mv max yg from=$&from to=$stop
  meas tran {$output}_across2_mv max yg2 from=$&from to=$stop

  * Form LP = HLP y2 and BP = HBPO (y1 - y2 / HBP) from y_k = I(OUT_k) - I(OUT_3)
  * The outputs are summed here and not by F sources into sense sources, because with those sources the
  * operating point fell to gmin stepping, which left every G near 0 V.
  linearize i(vout1) i(vout2) i(vout3)
  * Take HBP from the mirror of adder 2
  let hbp = @fbpr[gain]
  let y1 = i(vout3) - i(vout1)
  let y2 = i(vout3) - i(vout2)
  let signal_lp = $hlp*y2
  let signal_bp = $hbpo*(y1 - y2/hbp)

  * harmonics over the last periods
  let t = time
  let y = signal_{$output}
  let last = length(y) - 1
  let first = last - $record*$samples
  let y = y[first, last - 1]
  let t = t[first, last - 1]
  let w = 2*pi*$hz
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
  let peak_ua = 2e6*fundamental
  echo "{$output}_span_s = $&tspan"
  echo "{$output}_fundamental_ua = $&peak_ua"
  echo "{$output}_thd_pct = $&thd"
  echo "{$output}_h2_pct = $&h2"
  echo "{$output}_h3_pct = $&h3"
end
echo "g_settle_mv = $gsettle"
.endc
.end
