* pseudo-resistor pair, pfet 2/2, nfet 1/2, well on A, between the grid points of the pair table
va a 0 0.8
vsp a gp 0.4625
vsn gn a 0.65
vab a b 0
vs b bs 0
xn a gn m 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xp bs gp m a sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.options gmin=1e-24 abstol=1e-20 reltol=1e-6 vntol=1e-9 itl1=2000 itl2=200

.control
dc vab -0.001 0.001 0.002
let rg_ohm = 0.002 / (i(vs)[0] - i(vs)[1])
print rg_ohm
.endc
.end
