* khn_lpf supply branches from VDD
.param yseed = 0.85

* bias, from a supply of its own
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

* IN at zero, OUT held at 0.9 V, and nothing but the cell on vdd
iin 0 x dc 0
vout out 0 0.9
xdut x out vbf vbp vcp vcn vbn vdd 0 khn_lpf

* G seeded at Y
.nodeset v(xdut.g)={yseed}

.control
set num_threads=1
set numdgt = 12
option noinit
set vcp_list = ( 0.03 0.06 )
set point_list = ( 1 2 )
set vcp_lo = 0.03
set vcn_run = 0.25
set device_list = ( xdut.xmba.msky130_fd_pr__pfet_01v8 )
set index_list = ( 1 )
echo "vcn_v = $vcn_run"

* Seed G at the Y of a first operating point
alter vcn = $vcn_run
alter vcp = $vcp_lo
op
let yfirst = v(xdut.y)
echo "y_seed_v = $&yfirst"
alterparam yseed = $&yfirst
reset

foreach vnow $vcp_list
  set k = $point_list[1]
  shift point_list
  alter vcn = $vcn_run
  alter vcp = $vnow
  echo "p{$k}_vcp_v = $vnow"

  * operating point with IN at zero
  op
  let dg = 1000*abs(v(xdut.g) - v(xdut.y))
  echo "p{$k}_g_settle_mv = $&dg"

  * Print rather than echo the currents, which must sum to the whole within 0.1 nA, since echo keeps six digits
  let p{$k}_idd_a = -i(vdd)
  print p{$k}_idd_a

  * channel current of each device with a channel terminal on VDD
  set indices = ( $index_list )
  foreach device $device_list
    set n = $indices[1]
    shift indices
    let p{$k}_d{$n}_a = @m.{$device}[id]
    print p{$k}_d{$n}_a
  end
end
.endc
.end
