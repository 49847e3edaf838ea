* 30 unit mirror pairs, nfet 2/2 at 1 uA, with mismatch
.options seed=202
vdd vdd 0 {vdd}

* Copy holds its drain at the diode's gate, and vcopy reads its current
.subckt mirror vdd
i1 vdd g 1u
xa g g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xb d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
e1 e 0 g 0 1
vcopy e d 0
.ends

x1 vdd mirror
x2 vdd mirror
x3 vdd mirror
x4 vdd mirror
x5 vdd mirror
x6 vdd mirror
x7 vdd mirror
x8 vdd mirror
x9 vdd mirror
x10 vdd mirror
x11 vdd mirror
x12 vdd mirror
x13 vdd mirror
x14 vdd mirror
x15 vdd mirror
x16 vdd mirror
x17 vdd mirror
x18 vdd mirror
x19 vdd mirror
x20 vdd mirror
x21 vdd mirror
x22 vdd mirror
x23 vdd mirror
x24 vdd mirror
x25 vdd mirror
x26 vdd mirror
x27 vdd mirror
x28 vdd mirror
x29 vdd mirror
x30 vdd mirror
.options gmin=1e-21 abstol=1e-21 reltol=1e-6 vntol=1e-9 itl1=2000 itl2=200

.control
op
print all
.endc
.end
