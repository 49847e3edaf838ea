* pfet W = 2 um, L = 2 um drawn as xschem draws it, drain, gate and source 1 V below its well
vw w 0 {vdd}
vx x 0 0.8
xp x x x w sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.options gmin=1e-21 abstol=1e-21 reltol=1e-6 vntol=1e-9 itl1=2000 itl2=200

.control
op
let well_a = -i(vw)
print well_a
.endc
.end
