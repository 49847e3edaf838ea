* khn_lpf drop from Y to G and the currents at G and at the pair's middle node
.param yseed = 0.87 gstart = 0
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
iin 0 x dc 0
vout out 0 0.9
xdut x out vbf vbp vcp vcn vbn vdd 0 khn_lpf
.nodeset v(xdut.g)={yseed + gstart}

.control
set num_threads=1
option noinit
optran 1 100 100 0 10u 0
set vcn_run = 0.25
set vcp_run = 0.035
alter vcn = $vcn_run
alter vcp = $vcp_run
echo "vcn_v = $vcn_run"
echo "vcp_v = $vcp_run"

* Seed G at Y
op
let yfirst = v(xdut.y)
alterparam yseed = $&yfirst
reset
optran 1 100 100 0 10u 0
alter vcn = $vcn_run
alter vcp = $vcp_run

* Drop and currents at G and M, from G seeded at Y
op
let drop = 1000*(v(xdut.y) - v(xdut.g))
let drop_m = 1000*(v(xdut.y) - v(xdut.xrg.m))
let leak_m = -@m.xdut.xrg.xmn.msky130_fd_pr__nfet_01v8[ibs] - @m.xdut.xrg.xmp.msky130_fd_pr__pfet_01v8[ibs]
let channel_n = @m.xdut.xrg.xmn.msky130_fd_pr__nfet_01v8[id]
let leak_g = @m.xdut.xrg.xmp.msky130_fd_pr__pfet_01v8[ibd]
let gate_g = @m.xdut.xoa.msky130_fd_pr__nfet_01v8[igs] + @m.xdut.xoa.msky130_fd_pr__nfet_01v8[igd] + @m.xdut.xoa.msky130_fd_pr__nfet_01v8[igb] + @m.xdut.xob.msky130_fd_pr__nfet_01v8[igs] + @m.xdut.xob.msky130_fd_pr__nfet_01v8[igd] + @m.xdut.xob.msky130_fd_pr__nfet_01v8[igb]
echo "drop_mv = $&drop"
echo "drop_m_mv = $&drop_m"
echo "leak_m_a = $&leak_m"
echo "channel_n_a = $&channel_n"
echo "leak_g_a = $&leak_g"
echo "gate_g_a = $&gate_g"

* The same point with a tenth of the reltol
option reltol=1e-6
op
let drop = 1000*(v(xdut.y) - v(xdut.g))
echo "drop_tight_mv = $&drop"
option reltol=1e-5

* The same point from G started 5 mV below Y and 5 mV above it
set start_names = ( below above )
foreach start -5m 5m
  set name = $start_names[1]
  shift start_names
  alterparam gstart = $start
  reset
  optran 1 100 100 0 10u 0
  alter vcn = $vcn_run
  alter vcp = $vcp_run
  op
  let drop = 1000*(v(xdut.y) - v(xdut.g))
  echo "drop_{$name}_mv = $&drop"
end
.endc
.end
