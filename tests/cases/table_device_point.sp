* nfet and pfet at W = 1 um between the grid points of the device tables
vgn gn 0 0.6125
vdn dn 0 0.9
vbn bn 0 -0.2
xn dn gn 0 bn sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
vgp gp 0 -1.2125
vdp dp 0 -0.6
vbp bp 0 0.3
xp dp gp 0 bp sky130_fd_pr__pfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.options gmin=1e-21 abstol=1e-21 reltol=1e-6 vntol=1e-9 itl1=2000 itl2=200

.control
op
let nfet_id = -i(vdn)
let nfet_gm = @m.xn.msky130_fd_pr__nfet_01v8[gm]
let pfet_id = i(vdp)
let pfet_gm = @m.xp.msky130_fd_pr__pfet_01v8[gm]
print nfet_id nfet_gm pfet_id pfet_gm
.endc
.end
