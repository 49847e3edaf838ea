* khn_prres alone, RG at a given bias
.param ya = 0.84
.param vcpa = 0.175
.param vcna = 0.3
.param step = 1m

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcp vcp 0 {vcpa}
vcn vcn 0 {vcna}
ibn vddb vbn 1u
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1
va a 0 {ya}
vb b 0 {ya - step}
xdut a b vcp vcn vbn vdd 0 khn_prres

.control
set num_threads=1
op
let i_fwd = i(vb)
set i_fwd = $&i_fwd
alter vb = $&v(a) + 1e-3
op
let i_rev = i(vb)
let rg = 2e-3/abs($i_fwd - i_rev)
echo "rg_ohm = $&rg"
.endc
.end
