* khn_lpf cell bench
.param yseed = 0.85
.param gpseed = 0.3 pdseed = 0.9 ndseed = 0.3 gnseed = 1.2 pbseed = 1.0

* bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcp vcp 0 0.035
vcn vcn 0 0.25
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

* G loaded as LPF-2's is, with 11 more output units of 1/8 beside the cell's own 2, each cascoded at VBF
* into a 0.9 V source of its own, so that I(OUT) carries only the cell's own group
vload load 0 0.9
xg1 lc xdut.g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
xg2 lc xdut.g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
xg3 lc xdut.g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
xg4 lc xdut.g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
xg5 lc xdut.g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
xg6 lc xdut.g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
xg7 lc xdut.g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
xg8 lc xdut.g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
xg9 lc xdut.g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
xg10 lc xdut.g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
xg11 lc xdut.g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1
xgc1 load vbf lc 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xgc2 load vbf lc 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xgc3 load vbf lc 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xgc4 load vbf lc 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xgc5 load vbf lc 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xgc6 load vbf lc 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xgc7 load vbf lc 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xgc8 load vbf lc 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xgc9 load vbf lc 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xgc10 load vbf lc 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xgc11 load vbf lc 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1

* RG probe, a second pair with its own supplies at the cell's Y and tuning voltages, nothing across it at DC
vddp vddp 0 {vdd}
vcpp vcpp 0 0.035
vcnp vcnp 0 0.25
vpa pa 0 {yseed}
vpb pb 0 {yseed} ac 1
xprobe pa pb vcpp vcnp vbn vddp 0 khn_prres

* G seeded at Y, and the probe's drive at its first operating point
.nodeset v(xdut.g)={yseed}
.nodeset v(xprobe.gp)={gpseed}
.nodeset v(xprobe.pd)={pdseed}
.nodeset v(xprobe.nd)={ndseed}
.nodeset v(xprobe.gn)={gnseed}
.nodeset v(xprobe.pb)={pbseed}

.control
set num_threads=1
option noinit

* Solve with KLU, which left G within 0.081 mV of Y at every point of ten runs of the extracted cell with
* LPF-2's gate load on G, where the default solver left it up to 0.123 mV off at tt and the top of the range.
option klu

* Turn off ngspice's transient fallback, so that an operating point that does not converge is an error and no
* figure rests on it. The fallback's short ramp leaves the gigaohm nodes and the drive's pA nodes wherever they were.
optran 1 100 100 0 10u 0
set failed = 0

set vcp_lo = 0.035
set vcp_mid = 0.0675
set vcp_hi = 0.1
echo "vcp_lo_v = $vcp_lo"
echo "vcp_mid_v = $vcp_mid"
echo "vcp_hi_v = $vcp_hi"

* Seed G at the Y of a first operating point at the low VCP, where RG is smallest, and the probe's drive
alter vcp = $vcp_lo
alter vcpp = $vcp_lo
op
if $sim_status > 0
  set failed = 1
end
let yfirst = v(xdut.y)
echo "y_seed_v = $&yfirst"
alterparam yseed = $&yfirst
foreach node gp pd nd gn pb
  let seed = v(xprobe.$node)
  alterparam {$node}seed = $&seed
end
reset
optran 1 100 100 0 10u 0
option klu
set gsettle = 0

* operating point at the middle VCP
alter vcp = $vcp_mid
alter vcpp = $vcp_mid
op
if $sim_status > 0
  set failed = 1
end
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
let vnom = v(vdd)
set amp = $&amp
set vnom = $&vnom

* -3 dB frequency of the cell and RG of the probe at the three VCP values
* RG is read from the probe's current at the lowest frequency, where its capacitances carry nothing.
alter vcp = $vcp_lo
alter vcpp = $vcp_lo
ac dec 50 1m 100k
if $sim_status > 0
  set failed = 1
end
let h = abs(i(vout))
let h3 = h[0]/sqrt(2)
meas ac f3db_lo_hz when h=h3 fall=1
set f3lo = $&f3db_lo_hz
let rg_gohm = 1e-9/abs(i(vpb)[0])
set rg_values = ( $&rg_gohm )

* An unsettled point can leave no -3 dB crossing in the band, so these two may fail.
set point_names = ( mid hi )
foreach vnow $vcp_mid $vcp_hi
  set point = $point_names[1]
  shift point_names
  alter vcp = $vnow
  alter vcpp = $vnow
  ac dec 50 1m 100k
  if $sim_status > 0
    set failed = 1
  end
  let h = abs(i(vout))
  let h3 = h[0]/sqrt(2)
  meas ac f3db_{$point}_hz when h=h3 fall=1
  let rg_gohm = 1e-9/abs(i(vpb)[0])
  set rg_values = ( $rg_values $&rg_gohm )
end

* VCP that puts the corner at 20/sqrt(8) Hz, by secant search on ln f
* Start from the low end and a guess at 90 mV a decade, keep every step inside the datasheet range, and stop
* when two points coincide, so that the step never divides by zero.
set target = 7.0711
set va = $vcp_lo
set fa = $f3lo
let vguess = $vcp_lo + 0.09*log10($f3lo/$target)
let vguess = min(max(vguess, $vcp_lo), $vcp_hi)
set vb = $&vguess
alter vcp = $vb
alter vcpp = $vb
ac dec 50 1m 100k
if $sim_status > 0
  set failed = 1
end
let h = abs(i(vout))
let h3 = h[0]/sqrt(2)
meas ac f3db_search_hz when h=h3 fall=1
set fb = $&f3db_search_hz
repeat 5
  let miss = abs(ln($fb/$target))
  let dv = abs($vb - $va)
  let dlnf = abs(ln($fb/$fa))
  if miss < 1e-3
    break
  end
  if dv < 1e-7
    break
  end
  if dlnf < 1e-9
    break
  end
  let vn = $vb + (ln($target) - ln($fb))*($vb - $va)/(ln($fb) - ln($fa))
  let vn = min(max(vn, $vcp_lo), $vcp_hi)
  set vn = $&vn
  alter vcp = $vn
  alter vcpp = $vn
  ac dec 50 1m 100k
  if $sim_status > 0
    set failed = 1
  end
  let h = abs(i(vout))
  let h3 = h[0]/sqrt(2)
  meas ac f3db_search_hz when h=h3 fall=1
  set va = $vb
  set fa = $fb
  set vb = $vn
  set fb = $&f3db_search_hz
end
let rg_gohm = 1e-9/abs(i(vpb)[0])
set rg_search = $&rg_gohm

* Keep the setting only where the search reached 7.07 Hz within 1 %, and otherwise print none of its figures
let miss = abs(ln($fb/$target))
set point_names = ( lo mid hi )
set point_vcps = ( $vcp_lo $vcp_mid $vcp_hi )
set found = 0
if miss < 0.01
  set found = 1
  set point_names = ( lo mid hi set )
  set point_vcps = ( $vcp_lo $vcp_mid $vcp_hi $vb )
  set rg_values = ( $rg_values $rg_search )
  echo "vcp_set_v = $vb"
  echo "f3db_set_hz = $fb"
else
  echo "no VCP in $vcp_lo V to $vcp_hi V gives the 7.07 Hz setting, so its figures are not printed"
end

* Settling, RG, and the drive's currents at the three VCP values and at the setting
set rgmax = 0
foreach vnow $point_vcps
  set point = $point_names[1]
  shift point_names
  set rgnow = $rg_values[1]
  shift rg_values
  alter vcp = $vnow
  alter vcpp = $vnow
  op
  if $sim_status > 0
    set failed = 1
  end
  let dg = 1000*abs(v(xdut.g) - v(xdut.y))
  echo "g_settle_{$point}_mv = $&dg"
  if dg > $gsettle
    set gsettle = $&dg
  end

  * Read the sink current at the VCP pin, which carries nothing else
  let sink_na = 1e9*i(vcp)
  echo "i_sink_{$point}_na = $&sink_na"
  echo "rg_{$point}_gohm = $rgnow"
  if $rgnow > $rgmax
    set rgmax = $rgnow
  end

  * Read the current that the probe's drive draws from A, which is I_t and the well's leak
  let iy_pa = -1e12*i(vpa)
  echo "i_y_{$point}_pa = $&iy_pa"
end

* Supply sensitivity at the setting, VDD at the ends of the operating range
if $found
  alter vcp = $vb
  alter vcpp = $vb
  set supply_names = ( low high )
  set f3supply = ( )
  foreach vsupply 1.71 1.89
    set supply = $supply_names[1]
    shift supply_names
    alter vdd = $vsupply
    alter vddb = $vsupply
    op
    if $sim_status > 0
      set failed = 1
    end
    let dg = 1000*abs(v(xdut.g) - v(xdut.y))
    echo "g_settle_vdd_{$supply}_mv = $&dg"
    if dg > $gsettle
      set gsettle = $&dg
    end
    ac dec 50 1m 100k
    if $sim_status > 0
      set failed = 1
    end
    let h = abs(i(vout))
    let h3 = h[0]/sqrt(2)
    meas ac f3db_vdd_{$supply}_hz when h=h3 fall=1
    let f3now = f3db_vdd_{$supply}_hz
    set f3supply = ( $f3supply $&f3now )
  end
  let shift_low = abs($f3supply[1]/$fb - 1)
  let shift_high = abs($f3supply[2]/$fb - 1)
  let shift = 100*max(shift_low, shift_high)
  echo "f3db_vdd_shift_pct = $&shift"
  alter vdd = $vnom
  alter vddb = $vnom
end

* THD at 5 Hz, 20 % modulation, last two periods, at the middle VCP and at the setting
* Switch the probe off first, because its drive's pA nodes held some transients to tiny steps for over half an
* hour, while the same transient with every probe source at 0 V took 9 to 17 s.
alter vddp = 0
alter vpa = 0
alter vpb = 0
alter vcpp = 0
alter vcnp = 0
alter @iin[sin] = [ 0 $amp 5 ]
set thd_points = ( $vcp_mid )
set thd_names = ( mid )
if $found
  set thd_points = ( $vcp_mid $vb )
  set thd_names = ( mid set )
end
foreach vthd $thd_points
  set point = $thd_names[1]
  shift thd_names
  alter vcp = $vthd
  op
  if $sim_status > 0
    set failed = 1
  end
  let dg = 1000*abs(v(xdut.g) - v(xdut.y))
  echo "g_settle_thd_{$point}_mv = $&dg"
  if dg > $gsettle
    set gsettle = $&dg
  end
  tran 0.5m 1.2 0.8 0.5m
  if $sim_status > 0
    set failed = 1
  end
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
  echo "thd_{$point}_pct = $&thd"
end

* Largest RG and worst settling of the bench, only where every analysis ran
if $failed
  echo "an analysis of the bench failed, so rg_max_gohm and g_settle_mv are not printed"
else
  echo "rg_max_gohm = $rgmax"
  echo "g_settle_mv = $gsettle"
end
.endc
.end
