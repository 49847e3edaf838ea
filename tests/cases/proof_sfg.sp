* KHN signal-flow graph of three khn_lpf cells with ideal mirrors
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
vcp vcp 0 0.1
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
set vcp_list = ( 0.1 0.15 0.2 )
set point_list = ( 1 2 3 )
set vcp_lo = 0.1
set f_start = 1m
echo "f_start_hz = $f_start"

* Seed every G at its Y from a first operating point at the lowest VCP
alter vcp = $vcp_lo
op
let y1 = v(xl1.y)
let y2 = v(xl2.y)
let y3 = v(xl3.y)
alterparam yseed1 = $&y1
alterparam yseed2 = $&y2
alterparam yseed3 = $&y3
reset

foreach vnow $vcp_list
  set k = $point_list[1]
  shift point_list
  alter vcp = $vnow
  echo "p{$k}_vcp_v = $vnow"

  * operating point with IN at zero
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
  set gsettle = $&dg
  let idd = -1e6*i(vdd)
  let yv1 = v(xl1.y)
  let yv2 = v(xl2.y)
  let yv3 = v(xl3.y)
  let xv1 = v(x1)
  let xv2 = v(x2)
  let xv3 = v(x3)
  echo "p{$k}_g_op_mv = $&dg"
  echo "p{$k}_idd_ua = $&idd"
  echo "p{$k}_y1_v = $&yv1"
  echo "p{$k}_y2_v = $&yv2"
  echo "p{$k}_y3_v = $&yv3"
  echo "p{$k}_x1_v = $&xv1"
  echo "p{$k}_x2_v = $&xv2"
  echo "p{$k}_x3_v = $&xv3"

  * LP = y2, f0 at a 90 degree turn of its phase from DC
  ac dec 100 $f_start 10k
  let lp = i(vout3) - i(vout2)
  let mag = abs(lp)
  let phase = cph(lp)
  let turn = abs(phase - phase[0])
  let p{$k}_f0_hz = 0
  meas ac p{$k}_f0_hz when turn=1.57079632679 cross=1
  let f0 = p{$k}_f0_hz
  if f0 > 0
    meas ac p{$k}_lp_f0 find mag at=$&f0
    let q = p{$k}_lp_f0/mag[0]
    echo "p{$k}_q = $&q"
  end
  let dc = mag[0]
  echo "p{$k}_lp_dc = $&dc"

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
  echo "p{$k}_g_ac_mv = $&dg"
  if dg > $gsettle
    set gsettle = $&dg
  end
  echo "p{$k}_g_settle_mv = $gsettle"
end
.endc
.end
