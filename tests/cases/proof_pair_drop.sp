* khn_prres drop across RG with B floating, well on A and well on VDD
.param vaa = 0.85
.param bseed = 0.85

* bias
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcp vcp 0 0.3
vcn vcn 0 0.25
ibn vddb vbn 1u
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1

* the pair as drawn and its copy with the pfet well on VDD, each B held only by the pair
va a 0 {vaa}
xcell a b vcp vcn vbn vdd 0 khn_prres
xwell a bw vcp vcn vbn vdd 0 khn_prres_well_vdd

* B seeded at A, then at a second value
.nodeset v(b)={bseed} v(bw)={bseed}

.control
set num_threads=1
option noinit
set vcp_run = 0.3
set va_run = 0.85
set vcn_run = 0.25
set seed_offset = 0.05
echo "vcp_v = $vcp_run"
echo "va_v = $va_run"
echo "vcn_v = $vcn_run"

* drops with B seeded at A
alterparam vaa = $va_run
alterparam bseed = $va_run
reset
alter vcp = $vcp_run
alter vcn = $vcn_run
op
let drop_vdd = 1000*(v(a) - v(bw))
let drop_a = 1000*(v(a) - v(b))
echo "drop_vdd_mv = $&drop_vdd"
echo "drop_a_mv = $&drop_a"
set drop_vdd = $&drop_vdd
set drop_a = $&drop_a

* Solve the same point again with B seeded below A, so that a solution that depends on the seed shows
let second = $va_run - $seed_offset
alterparam bseed = $&second
reset
alter vcp = $vcp_run
alter vcn = $vcn_run
op
let spread_vdd = abs(1000*(v(a) - v(bw)) - $drop_vdd)
let spread_a = abs(1000*(v(a) - v(b)) - $drop_a)
let spread = spread_vdd
if spread_a > spread
  let spread = spread_a
end
echo "seed_spread_mv = $&spread"
.endc
.end
