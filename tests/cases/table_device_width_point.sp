* pfet 4/2 and nfet 8/1 between the grid points of the device tables
vgn gn 0 0.5375
vdn dn 0 0.3
vbn bn 0 -0.1
xn dn gn 0 bn sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
vgp gp 0 -0.8875
vdp dp 0 -0.65
vbp bp 0 0.2
xp dp gp 0 bp sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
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
