* lpf operating point at the middle VCP, released into a long transient
.control
set num_threads=1
option noinit
optran 1 100 100 0 10u 0
option klu
alter vcp = 0.035
alter vcpp = 0.035
op
let yfirst = v(xdut.y)
alterparam yseed = $&yfirst
foreach node gp pd nd gn pb
  let seed = v(xprobe.$node)
  alterparam {$node}seed = $&seed
end
reset
optran 1 100 100 0 10u 0
option klu
alter vcp = 0.0675
alter vcpp = 0.0675
op
let ibf = -i(vdd) - i(vcp) - 2*i(vcn)
let dg = 1000*(v(xdut.g) - v(xdut.y))
let err = 100*(-i(vout)/ibf - 1)
echo "op_g_mv = $&dg"
echo "op_err_pct = $&err"

* Hold IN at zero and run for over a hundred RG C at ff_hot
alter @iin[sin] = [ 0 0 5 ]
tran 10m 2 0 10m
let dg = 1000*(v(xdut.g) - v(xdut.y))
let ibf = -i(vdd) - i(vcp) - 2*i(vcn)
let err = 100*(-i(vout)/ibf - 1)
let last = length(dg) - 1
let dg_end = dg[last]
let err_end = err[last]
echo "tran_g_mv = $&dg_end"
echo "tran_err_pct = $&err_end"
.endc
.end
