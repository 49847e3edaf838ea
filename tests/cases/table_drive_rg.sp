* khn_prres as drawn, RG from V(A) - V(B) at -1 mV and +1 mV at three VCP
vdd vdd 0 {vdd}
ibn vdd vbn 1u
va a 0 0.84
vab a b 0
vcp vcp 0 0.04
vcn vcn 0 0.3
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdut a b vcp vcn vbn vdd 0 khn_prres
.options gmin=1e-24 abstol=1e-18 reltol=1e-6 vntol=1e-9 itl1=2000 itl2=200

.control
dc vcp 0.04 0.08 0.02 vab -1m 1m 2m
let rg = 2e-3 / (i(vab)[0,2] - i(vab)[3,5])
let rg_040 = rg[0]
let rg_060 = rg[1]
let rg_080 = rg[2]
print rg_040 rg_060 rg_080
.endc
.end
