* khn_prres as drawn and khn_prres_bare, whose replica drains have no junction, at the top of the VCP range
vdd vdd 0 {vdd}
ibn vdd vbn 1u
va a 0 0.84
vcp vcp 0 0.1
vcn vcn 0 0.3
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdrawn a a vcp vcn vbn vdd 0 khn_prres
xbare a a vcp vcn vbn vdd 0 khn_prres_bare
.options gmin=1e-24 abstol=1e-21 reltol=1e-6 vntol=1e-9 itl1=2000 itl2=200

.control
op
let drawn_i_t = @m.xdrawn.xmnc.msky130_fd_pr__nfet_01v8[id] - @m.xdrawn.xmnc.msky130_fd_pr__nfet_01v8[ibd]
let bare_i_t = @m.xbare.xmnc.msky130_fd_pr__nfet_01v8[id] - @m.xbare.xmnc.msky130_fd_pr__nfet_01v8[ibd]
let drawn_i_replica = @m.xdrawn.xmr0.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr1.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr2.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr3.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr4.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr5.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr6.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr7.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr8.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr9.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr10.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr11.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr12.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr13.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr14.msky130_fd_pr__pfet_01v8[id] + @m.xdrawn.xmr15.msky130_fd_pr__pfet_01v8[id]
let bare_i_replica = @m.xbare.xmr0.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr1.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr2.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr3.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr4.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr5.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr6.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr7.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr8.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr9.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr10.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr11.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr12.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr13.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr14.msky130_fd_pr__pfet_01v8[id] + @m.xbare.xmr15.msky130_fd_pr__pfet_01v8[id]
print drawn_i_t bare_i_t drawn_i_replica bare_i_replica
.endc
.end
