* gate-drive followers of the pseudo-resistor between the grid points of the follower table
vdd vdd 0 {vdd}
ibn vdd vbn 1u
va a 0 0.825
vcp vcp 0 0.195
vcn vcn 0 0.305
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xmfn vdd a gp 0 sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xmsp gp vbn vcp 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmdp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xmsc pb vbn vcn 0 sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xmsn gn pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xmfp 0 a gn gn sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.options gmin=1e-21 abstol=1e-21 reltol=1e-6 vntol=1e-9 itl1=2000 itl2=200

.control
op
let shift_p = v(a) - v(gp)
let shift_n = v(gn) - v(a)
print shift_p shift_n
.endc
.end
