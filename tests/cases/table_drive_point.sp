* khn_prres as drawn between the grid points of the drive table, B on A
vdd vdd 0 {vdd}
ibn vdd vbn 1u
va a 0 0.825
vcp vcp 0 0.0625
vcn vcn 0 0.3
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdut a a vcp vcn vbn vdd 0 khn_prres
.options gmin=1e-24 abstol=1e-21 reltol=1e-6 vntol=1e-9 itl1=2000 itl2=200

.control
op
let shift_p = v(a) - v(xdut.gp)
let shift_n = v(xdut.gn) - v(a)
let i_t = @m.xdut.xmnc.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xmnc.msky130_fd_pr__nfet_01v8[ibd]
print shift_p shift_n i_t
.endc
.end
