* khn_lpf corner at one VCP with gate loads on G
.param yseed1 = 0.85
.param yseed2 = 0.85
.param yseed3 = 0.85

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

* Three cells, each with its own input and output; the test adds each one's gate load on G
iin1 0 x1 dc 0 ac 1
iin2 0 x2 dc 0 ac 1
iin3 0 x3 dc 0 ac 1
vout1 out1 0 0.9
vout2 out2 0 0.9
vout3 out3 0 0.9
xl1 x1 out1 vbf vbp vcp vcn vbn vdd 0 khn_lpf
xl2 x2 out2 vbf vbp vcp vcn vbn vdd 0 khn_lpf
xl3 x3 out3 vbf vbp vcp vcn vbn vdd 0 khn_lpf

* G seeded at Y
.nodeset v(xl1.g)={yseed1} v(xl2.g)={yseed2} v(xl3.g)={yseed3}

.control
set num_threads=1
option noinit

* Turn off the transient fallback, so that an operating point that does not converge is an error
optran 1 100 100 0 10u 0
set vcp_run = 0.035
set units_list = ( 2 9 13 )
alter vcp = $vcp_run
echo "vcp_v = $vcp_run"
echo "units1 = $units_list[1]"
echo "units2 = $units_list[2]"
echo "units3 = $units_list[3]"

* Seed each G at the Y of a first operating point
op
let y1 = v(xl1.y)
let y2 = v(xl2.y)
let y3 = v(xl3.y)
alterparam yseed1 = $&y1
alterparam yseed2 = $&y2
alterparam yseed3 = $&y3
reset
optran 1 100 100 0 10u 0
alter vcp = $vcp_run

* operating point, with the worst distance of G from Y
op
let dg = 0
foreach k 1 2 3
  let dk = 1000*abs(v(xl{$k}.g) - v(xl{$k}.y))
  echo "g{$k}_mv = $&dk"
  let dg = max(dg, dk)
end
echo "g_settle_mv = $&dg"

* -3 dB frequency of each cell, all driven at once since each output carries only its own cell
ac dec 100 1m 100k
foreach k 1 2 3
  let h = abs(i(vout{$k}))
  let h3 = h[0]/sqrt(2)
  meas ac f3db{$k}_hz when h=h3 fall=1
end
.endc
.end
