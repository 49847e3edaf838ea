* khn_lpf cell bench
* bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcp vcp 0 0.19
vcn vcn 0 0.3
ibn vddb vbn 1u
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
ibp vbp 0 2u
xdp vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
ibf vddb vbf 1u
xdf1 vbf vbf nbf 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xdf2 nbf nbf 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1

* input into X, output into 0.9 V
iin 0 x dc 0 ac 1 sin(0 0.4u 5)
vout out 0 0.9
xdut x out vbf vbp vcp vcn vbn vdd 0 khn_lpf

.control
set num_threads=1
set vcp_lo = 0.03
set vcp_mid = 0.19
set vcp_hi = 0.35
echo "vcp_lo_v = $vcp_lo"
echo "vcp_mid_v = $vcp_mid"
echo "vcp_hi_v = $vcp_hi"

* operating point at the middle VCP
alter vcp = $vcp_mid
op
let ibf = -i(vdd) - i(vcp) - 2*i(vcn)
let ibf_ua = 1e6*ibf
let dc_err = 100*abs(-i(vout)/ibf - 1)
let vy = v(xdut.y)
let vx = v(x)
let vn = v(vcn)
echo "ibf_ua = $&ibf_ua"
echo "y_v = $&vy"
echo "x_v = $&vx"
echo "vcn_v = $&vn"
echo "dc_err_pct = $&dc_err"
let amp = 0.2*ibf
let vlow = 0.95*v(vdd)
let vhigh = 1.05*v(vdd)
let vnom = v(vdd)
set amp = $&amp
set vlow = $&vlow
set vhigh = $&vhigh
set vnom = $&vnom

* -3 dB frequency at the three VCP values
alter vcp = $vcp_lo
ac dec 50 1m 100k
let h = abs(i(vout))
let h3 = h[0]/sqrt(2)
meas ac f3db_lo_hz when h=h3 fall=1
set f3lo = $&f3db_lo_hz

alter vcp = $vcp_mid
ac dec 50 1m 100k
let h = abs(i(vout))
let h3 = h[0]/sqrt(2)
meas ac f3db_mid_hz when h=h3 fall=1

alter vcp = $vcp_hi
ac dec 50 1m 100k
let h = abs(i(vout))
let h3 = h[0]/sqrt(2)
meas ac f3db_hi_hz when h=h3 fall=1
set f3hi = $&f3db_hi_hz

* VCP that puts the corner at 20/sqrt(8) Hz, by secant search on ln f
set target = 7.0711
set va = $vcp_lo
set fa = $f3lo
set vb = $vcp_hi
set fb = $f3hi
repeat 5
  let miss = abs(ln($fb/$target))
  if miss < 1e-3
    break
  end
  let vn = $vb + (ln($target) - ln($fb))*($vb - $va)/(ln($fb) - ln($fa))
  set vn = $&vn
  alter vcp = $vn
  ac dec 50 1m 100k
  let h = abs(i(vout))
  let h3 = h[0]/sqrt(2)
  meas ac f3db_search_hz when h=h3 fall=1
  set va = $vb
  set fa = $fb
  set vb = $vn
  set fb = $&f3db_search_hz
end
echo "vcp_set_v = $vb"
echo "f3db_set_hz = $fb"

* supply sensitivity at that VCP
alter vcp = $vb
alter vdd = $vlow
alter vddb = $vlow
ac dec 50 1m 100k
let h = abs(i(vout))
let h3 = h[0]/sqrt(2)
meas ac f3db_vdd_low_hz when h=h3 fall=1
set f3low = $&f3db_vdd_low_hz

alter vdd = $vhigh
alter vddb = $vhigh
ac dec 50 1m 100k
let h = abs(i(vout))
let h3 = h[0]/sqrt(2)
meas ac f3db_vdd_high_hz when h=h3 fall=1
set f3high = $&f3db_vdd_high_hz

let shift_low = abs($f3low/$fb - 1)
let shift_high = abs($f3high/$fb - 1)
let shift = 100*max(shift_low, shift_high)
echo "f3db_vdd_shift_pct = $&shift"

alter vdd = $vnom
alter vddb = $vnom

* THD at 5 Hz, 20 % modulation, last two periods, at the middle VCP and at that VCP
alter @iin[sin] = [ 0 $amp 5 ]
set thd_points = ( $vcp_mid $vb )
set thd_values = ( )
foreach vthd $thd_points
  alter vcp = $vthd
  tran 0.5m 1.2 0.8 0.5m
  linearize i(vout)
  let t = time
  let y = i(vout)
  let npts = length(y) - 1
  let y = y[0, npts - 1]
  let t = t[0, npts - 1]
  let w = 2*pi*5
  let a1 = mean(y*cos(w*t))
  let b1 = mean(y*sin(w*t))
  let harm = 0
  let k = 2
  while k <= 10
    let ak = mean(y*cos(k*w*t))
    let bk = mean(y*sin(k*w*t))
    let harm = harm + ak*ak + bk*bk
    let k = k + 1
  end
  let thd = 100*sqrt(harm/(a1*a1 + b1*b1))
  set thd_values = ( $thd_values $&thd )
end
echo "thd_mid_pct = $thd_values[1]"
echo "thd_set_pct = $thd_values[2]"
.endc
.end
