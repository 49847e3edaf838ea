v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KHN pseudo-resistor RG with its replica drive} -420 -620 0 0 0.6 0.6 {}
C {iopin.sym} -420 -520 0 0 {name=p1 lab=A}
C {iopin.sym} -420 -490 0 0 {name=p2 lab=B}
C {ipin.sym} -340 -460 0 0 {name=p3 lab=VCP}
C {ipin.sym} -340 -430 0 0 {name=p4 lab=VCN}
C {ipin.sym} -340 -400 0 0 {name=p5 lab=VBN}
C {iopin.sym} -420 -370 0 0 {name=p6 lab=VDD}
C {iopin.sym} -420 -340 0 0 {name=p7 lab=VSS}
T {nfet/pfet pair} -200 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 -340 0 0 {name=MN
W=1
L=2
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -180 -340 -220 -340 {lab=GN}
C {lab_pin.sym} -220 -340 0 0 {name=l1 sig_type=std_logic lab=GN}
N -140 -340 -100 -340 {lab=VSS}
C {lab_pin.sym} -100 -340 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -140 -370 -140 -400 {lab=A}
C {lab_pin.sym} -140 -400 0 1 {name=l3 sig_type=std_logic lab=A}
N -140 -310 -140 -280 {lab=M}
C {lab_pin.sym} -140 -280 0 1 {name=l4 sig_type=std_logic lab=M}
C {sky130_fd_pr/pfet_01v8.sym} -160 -200 0 0 {name=MP
W=2
L=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -180 -200 -220 -200 {lab=GP}
C {lab_pin.sym} -220 -200 0 0 {name=l5 sig_type=std_logic lab=GP}
N -140 -200 -100 -200 {lab=A}
C {lab_pin.sym} -100 -200 0 1 {name=l6 sig_type=std_logic lab=A}
N -140 -230 -140 -260 {lab=M}
C {lab_pin.sym} -140 -260 0 1 {name=l7 sig_type=std_logic lab=M}
N -140 -170 -140 -140 {lab=B}
C {lab_pin.sym} -140 -140 0 1 {name=l8 sig_type=std_logic lab=B}
T {VCN drive} 60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -340 0 0 {name=MSC
W=1
L=6
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 80 -340 40 -340 {lab=VBN}
C {lab_pin.sym} 40 -340 0 0 {name=l9 sig_type=std_logic lab=VBN}
N 120 -340 160 -340 {lab=VSS}
C {lab_pin.sym} 160 -340 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 120 -370 120 -400 {lab=PB}
C {lab_pin.sym} 120 -400 0 1 {name=l11 sig_type=std_logic lab=PB}
N 120 -310 120 -280 {lab=VCN}
C {lab_pin.sym} 120 -280 0 1 {name=l12 sig_type=std_logic lab=VCN}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MDP
W=1
L=6
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 80 -200 40 -200 {lab=PB}
C {lab_pin.sym} 40 -200 0 0 {name=l13 sig_type=std_logic lab=PB}
N 120 -200 160 -200 {lab=VDD}
C {lab_pin.sym} 160 -200 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 120 -230 120 -260 {lab=VDD}
C {lab_pin.sym} 120 -260 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 120 -170 120 -140 {lab=PB}
C {lab_pin.sym} 120 -140 0 1 {name=l16 sig_type=std_logic lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=MSN
W=1
L=6
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -340 240 -340 {lab=PB}
C {lab_pin.sym} 240 -340 0 0 {name=l17 sig_type=std_logic lab=PB}
N 320 -340 360 -340 {lab=VDD}
C {lab_pin.sym} 360 -340 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 320 -370 320 -400 {lab=VDD}
C {lab_pin.sym} 320 -400 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 320 -310 320 -280 {lab=GN}
C {lab_pin.sym} 320 -280 0 1 {name=l20 sig_type=std_logic lab=GN}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MFP
W=2
L=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 -200 240 -200 {lab=A}
C {lab_pin.sym} 240 -200 0 0 {name=l21 sig_type=std_logic lab=A}
N 320 -200 360 -200 {lab=GN}
C {lab_pin.sym} 360 -200 0 1 {name=l22 sig_type=std_logic lab=GN}
N 320 -230 320 -260 {lab=GN}
C {lab_pin.sym} 320 -260 0 1 {name=l23 sig_type=std_logic lab=GN}
N 320 -170 320 -140 {lab=VSS}
C {lab_pin.sym} 320 -140 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {VCP sink} 500 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -340 0 0 {name=MSP
W=1
L=16
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 520 -340 480 -340 {lab=VBN}
C {lab_pin.sym} 480 -340 0 0 {name=l25 sig_type=std_logic lab=VBN}
N 560 -340 600 -340 {lab=VSS}
C {lab_pin.sym} 600 -340 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 560 -370 560 -400 {lab=PD}
C {lab_pin.sym} 560 -400 0 1 {name=l27 sig_type=std_logic lab=PD}
N 560 -310 560 -280 {lab=VCP}
C {lab_pin.sym} 560 -280 0 1 {name=l28 sig_type=std_logic lab=VCP}
T {replica of the pair pfet, 16 fingers, drains shared} -200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 40 0 0 {name=MR0
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -180 40 -220 40 {lab=GP}
C {lab_pin.sym} -220 40 0 0 {name=l29 sig_type=std_logic lab=GP}
N -140 40 -100 40 {lab=A}
C {lab_pin.sym} -100 40 0 1 {name=l30 sig_type=std_logic lab=A}
N -140 10 -140 -20 {lab=A}
C {lab_pin.sym} -140 -20 0 1 {name=l31 sig_type=std_logic lab=A}
N -140 70 -140 100 {lab=GP}
C {lab_pin.sym} -140 100 0 1 {name=l32 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MR1
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -20 40 -60 40 {lab=GP}
C {lab_pin.sym} -60 40 0 0 {name=l33 sig_type=std_logic lab=GP}
N 20 40 60 40 {lab=A}
C {lab_pin.sym} 60 40 0 1 {name=l34 sig_type=std_logic lab=A}
N 20 10 20 -20 {lab=A}
C {lab_pin.sym} 20 -20 0 1 {name=l35 sig_type=std_logic lab=A}
N 20 70 20 100 {lab=GP}
C {lab_pin.sym} 20 100 0 1 {name=l36 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 160 40 0 0 {name=MR2
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 140 40 100 40 {lab=GP}
C {lab_pin.sym} 100 40 0 0 {name=l37 sig_type=std_logic lab=GP}
N 180 40 220 40 {lab=A}
C {lab_pin.sym} 220 40 0 1 {name=l38 sig_type=std_logic lab=A}
N 180 10 180 -20 {lab=A}
C {lab_pin.sym} 180 -20 0 1 {name=l39 sig_type=std_logic lab=A}
N 180 70 180 100 {lab=GP}
C {lab_pin.sym} 180 100 0 1 {name=l40 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 320 40 0 0 {name=MR3
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 300 40 260 40 {lab=GP}
C {lab_pin.sym} 260 40 0 0 {name=l41 sig_type=std_logic lab=GP}
N 340 40 380 40 {lab=A}
C {lab_pin.sym} 380 40 0 1 {name=l42 sig_type=std_logic lab=A}
N 340 10 340 -20 {lab=A}
C {lab_pin.sym} 340 -20 0 1 {name=l43 sig_type=std_logic lab=A}
N 340 70 340 100 {lab=GP}
C {lab_pin.sym} 340 100 0 1 {name=l44 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 480 40 0 0 {name=MR4
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 460 40 420 40 {lab=GP}
C {lab_pin.sym} 420 40 0 0 {name=l45 sig_type=std_logic lab=GP}
N 500 40 540 40 {lab=A}
C {lab_pin.sym} 540 40 0 1 {name=l46 sig_type=std_logic lab=A}
N 500 10 500 -20 {lab=A}
C {lab_pin.sym} 500 -20 0 1 {name=l47 sig_type=std_logic lab=A}
N 500 70 500 100 {lab=GP}
C {lab_pin.sym} 500 100 0 1 {name=l48 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 640 40 0 0 {name=MR5
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 40 580 40 {lab=GP}
C {lab_pin.sym} 580 40 0 0 {name=l49 sig_type=std_logic lab=GP}
N 660 40 700 40 {lab=A}
C {lab_pin.sym} 700 40 0 1 {name=l50 sig_type=std_logic lab=A}
N 660 10 660 -20 {lab=A}
C {lab_pin.sym} 660 -20 0 1 {name=l51 sig_type=std_logic lab=A}
N 660 70 660 100 {lab=GP}
C {lab_pin.sym} 660 100 0 1 {name=l52 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 800 40 0 0 {name=MR6
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 780 40 740 40 {lab=GP}
C {lab_pin.sym} 740 40 0 0 {name=l53 sig_type=std_logic lab=GP}
N 820 40 860 40 {lab=A}
C {lab_pin.sym} 860 40 0 1 {name=l54 sig_type=std_logic lab=A}
N 820 10 820 -20 {lab=A}
C {lab_pin.sym} 820 -20 0 1 {name=l55 sig_type=std_logic lab=A}
N 820 70 820 100 {lab=GP}
C {lab_pin.sym} 820 100 0 1 {name=l56 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 960 40 0 0 {name=MR7
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 940 40 900 40 {lab=GP}
C {lab_pin.sym} 900 40 0 0 {name=l57 sig_type=std_logic lab=GP}
N 980 40 1020 40 {lab=A}
C {lab_pin.sym} 1020 40 0 1 {name=l58 sig_type=std_logic lab=A}
N 980 10 980 -20 {lab=A}
C {lab_pin.sym} 980 -20 0 1 {name=l59 sig_type=std_logic lab=A}
N 980 70 980 100 {lab=GP}
C {lab_pin.sym} 980 100 0 1 {name=l60 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} -160 180 0 0 {name=MR8
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -180 180 -220 180 {lab=GP}
C {lab_pin.sym} -220 180 0 0 {name=l61 sig_type=std_logic lab=GP}
N -140 180 -100 180 {lab=A}
C {lab_pin.sym} -100 180 0 1 {name=l62 sig_type=std_logic lab=A}
N -140 150 -140 120 {lab=A}
C {lab_pin.sym} -140 120 0 1 {name=l63 sig_type=std_logic lab=A}
N -140 210 -140 240 {lab=GP}
C {lab_pin.sym} -140 240 0 1 {name=l64 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MR9
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -20 180 -60 180 {lab=GP}
C {lab_pin.sym} -60 180 0 0 {name=l65 sig_type=std_logic lab=GP}
N 20 180 60 180 {lab=A}
C {lab_pin.sym} 60 180 0 1 {name=l66 sig_type=std_logic lab=A}
N 20 150 20 120 {lab=A}
C {lab_pin.sym} 20 120 0 1 {name=l67 sig_type=std_logic lab=A}
N 20 210 20 240 {lab=GP}
C {lab_pin.sym} 20 240 0 1 {name=l68 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 160 180 0 0 {name=MR10
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 140 180 100 180 {lab=GP}
C {lab_pin.sym} 100 180 0 0 {name=l69 sig_type=std_logic lab=GP}
N 180 180 220 180 {lab=A}
C {lab_pin.sym} 220 180 0 1 {name=l70 sig_type=std_logic lab=A}
N 180 150 180 120 {lab=A}
C {lab_pin.sym} 180 120 0 1 {name=l71 sig_type=std_logic lab=A}
N 180 210 180 240 {lab=GP}
C {lab_pin.sym} 180 240 0 1 {name=l72 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 320 180 0 0 {name=MR11
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 300 180 260 180 {lab=GP}
C {lab_pin.sym} 260 180 0 0 {name=l73 sig_type=std_logic lab=GP}
N 340 180 380 180 {lab=A}
C {lab_pin.sym} 380 180 0 1 {name=l74 sig_type=std_logic lab=A}
N 340 150 340 120 {lab=A}
C {lab_pin.sym} 340 120 0 1 {name=l75 sig_type=std_logic lab=A}
N 340 210 340 240 {lab=GP}
C {lab_pin.sym} 340 240 0 1 {name=l76 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 480 180 0 0 {name=MR12
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 460 180 420 180 {lab=GP}
C {lab_pin.sym} 420 180 0 0 {name=l77 sig_type=std_logic lab=GP}
N 500 180 540 180 {lab=A}
C {lab_pin.sym} 540 180 0 1 {name=l78 sig_type=std_logic lab=A}
N 500 150 500 120 {lab=A}
C {lab_pin.sym} 500 120 0 1 {name=l79 sig_type=std_logic lab=A}
N 500 210 500 240 {lab=GP}
C {lab_pin.sym} 500 240 0 1 {name=l80 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 640 180 0 0 {name=MR13
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 180 580 180 {lab=GP}
C {lab_pin.sym} 580 180 0 0 {name=l81 sig_type=std_logic lab=GP}
N 660 180 700 180 {lab=A}
C {lab_pin.sym} 700 180 0 1 {name=l82 sig_type=std_logic lab=A}
N 660 150 660 120 {lab=A}
C {lab_pin.sym} 660 120 0 1 {name=l83 sig_type=std_logic lab=A}
N 660 210 660 240 {lab=GP}
C {lab_pin.sym} 660 240 0 1 {name=l84 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 800 180 0 0 {name=MR14
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.29
ps=2.29
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 780 180 740 180 {lab=GP}
C {lab_pin.sym} 740 180 0 0 {name=l85 sig_type=std_logic lab=GP}
N 820 180 860 180 {lab=A}
C {lab_pin.sym} 860 180 0 1 {name=l86 sig_type=std_logic lab=A}
N 820 150 820 120 {lab=A}
C {lab_pin.sym} 820 120 0 1 {name=l87 sig_type=std_logic lab=A}
N 820 210 820 240 {lab=GP}
C {lab_pin.sym} 820 240 0 1 {name=l88 sig_type=std_logic lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 960 180 0 0 {name=MR15
W=2
L=2
nf=1
mult=1
ad=0.29
pd=2.29
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 940 180 900 180 {lab=GP}
C {lab_pin.sym} 900 180 0 0 {name=l89 sig_type=std_logic lab=GP}
N 980 180 1020 180 {lab=A}
C {lab_pin.sym} 1020 180 0 1 {name=l90 sig_type=std_logic lab=A}
N 980 150 980 120 {lab=A}
C {lab_pin.sym} 980 120 0 1 {name=l91 sig_type=std_logic lab=A}
N 980 210 980 240 {lab=GP}
C {lab_pin.sym} 980 240 0 1 {name=l92 sig_type=std_logic lab=GP}
T {pMOS divider 16:1} -200 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 420 0 0 {name=MPD0
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -180 420 -220 420 {lab=PD}
C {lab_pin.sym} -220 420 0 0 {name=l93 sig_type=std_logic lab=PD}
N -140 420 -100 420 {lab=VDD}
C {lab_pin.sym} -100 420 0 1 {name=l94 sig_type=std_logic lab=VDD}
N -140 390 -140 360 {lab=VDD}
C {lab_pin.sym} -140 360 0 1 {name=l95 sig_type=std_logic lab=VDD}
N -140 450 -140 480 {lab=PD}
C {lab_pin.sym} -140 480 0 1 {name=l96 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MPD1
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -20 420 -60 420 {lab=PD}
C {lab_pin.sym} -60 420 0 0 {name=l97 sig_type=std_logic lab=PD}
N 20 420 60 420 {lab=VDD}
C {lab_pin.sym} 60 420 0 1 {name=l98 sig_type=std_logic lab=VDD}
N 20 390 20 360 {lab=VDD}
C {lab_pin.sym} 20 360 0 1 {name=l99 sig_type=std_logic lab=VDD}
N 20 450 20 480 {lab=PD}
C {lab_pin.sym} 20 480 0 1 {name=l100 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 160 420 0 0 {name=MPD2
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 140 420 100 420 {lab=PD}
C {lab_pin.sym} 100 420 0 0 {name=l101 sig_type=std_logic lab=PD}
N 180 420 220 420 {lab=VDD}
C {lab_pin.sym} 220 420 0 1 {name=l102 sig_type=std_logic lab=VDD}
N 180 390 180 360 {lab=VDD}
C {lab_pin.sym} 180 360 0 1 {name=l103 sig_type=std_logic lab=VDD}
N 180 450 180 480 {lab=PD}
C {lab_pin.sym} 180 480 0 1 {name=l104 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 320 420 0 0 {name=MPD3
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 300 420 260 420 {lab=PD}
C {lab_pin.sym} 260 420 0 0 {name=l105 sig_type=std_logic lab=PD}
N 340 420 380 420 {lab=VDD}
C {lab_pin.sym} 380 420 0 1 {name=l106 sig_type=std_logic lab=VDD}
N 340 390 340 360 {lab=VDD}
C {lab_pin.sym} 340 360 0 1 {name=l107 sig_type=std_logic lab=VDD}
N 340 450 340 480 {lab=PD}
C {lab_pin.sym} 340 480 0 1 {name=l108 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 480 420 0 0 {name=MPD4
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 460 420 420 420 {lab=PD}
C {lab_pin.sym} 420 420 0 0 {name=l109 sig_type=std_logic lab=PD}
N 500 420 540 420 {lab=VDD}
C {lab_pin.sym} 540 420 0 1 {name=l110 sig_type=std_logic lab=VDD}
N 500 390 500 360 {lab=VDD}
C {lab_pin.sym} 500 360 0 1 {name=l111 sig_type=std_logic lab=VDD}
N 500 450 500 480 {lab=PD}
C {lab_pin.sym} 500 480 0 1 {name=l112 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 640 420 0 0 {name=MPD5
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 420 580 420 {lab=PD}
C {lab_pin.sym} 580 420 0 0 {name=l113 sig_type=std_logic lab=PD}
N 660 420 700 420 {lab=VDD}
C {lab_pin.sym} 700 420 0 1 {name=l114 sig_type=std_logic lab=VDD}
N 660 390 660 360 {lab=VDD}
C {lab_pin.sym} 660 360 0 1 {name=l115 sig_type=std_logic lab=VDD}
N 660 450 660 480 {lab=PD}
C {lab_pin.sym} 660 480 0 1 {name=l116 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 800 420 0 0 {name=MPD6
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 780 420 740 420 {lab=PD}
C {lab_pin.sym} 740 420 0 0 {name=l117 sig_type=std_logic lab=PD}
N 820 420 860 420 {lab=VDD}
C {lab_pin.sym} 860 420 0 1 {name=l118 sig_type=std_logic lab=VDD}
N 820 390 820 360 {lab=VDD}
C {lab_pin.sym} 820 360 0 1 {name=l119 sig_type=std_logic lab=VDD}
N 820 450 820 480 {lab=PD}
C {lab_pin.sym} 820 480 0 1 {name=l120 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 960 420 0 0 {name=MPD7
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 940 420 900 420 {lab=PD}
C {lab_pin.sym} 900 420 0 0 {name=l121 sig_type=std_logic lab=PD}
N 980 420 1020 420 {lab=VDD}
C {lab_pin.sym} 1020 420 0 1 {name=l122 sig_type=std_logic lab=VDD}
N 980 390 980 360 {lab=VDD}
C {lab_pin.sym} 980 360 0 1 {name=l123 sig_type=std_logic lab=VDD}
N 980 450 980 480 {lab=PD}
C {lab_pin.sym} 980 480 0 1 {name=l124 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} -160 560 0 0 {name=MPD8
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -180 560 -220 560 {lab=PD}
C {lab_pin.sym} -220 560 0 0 {name=l125 sig_type=std_logic lab=PD}
N -140 560 -100 560 {lab=VDD}
C {lab_pin.sym} -100 560 0 1 {name=l126 sig_type=std_logic lab=VDD}
N -140 530 -140 500 {lab=VDD}
C {lab_pin.sym} -140 500 0 1 {name=l127 sig_type=std_logic lab=VDD}
N -140 590 -140 620 {lab=PD}
C {lab_pin.sym} -140 620 0 1 {name=l128 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MPD9
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -20 560 -60 560 {lab=PD}
C {lab_pin.sym} -60 560 0 0 {name=l129 sig_type=std_logic lab=PD}
N 20 560 60 560 {lab=VDD}
C {lab_pin.sym} 60 560 0 1 {name=l130 sig_type=std_logic lab=VDD}
N 20 530 20 500 {lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l131 sig_type=std_logic lab=VDD}
N 20 590 20 620 {lab=PD}
C {lab_pin.sym} 20 620 0 1 {name=l132 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 160 560 0 0 {name=MPD10
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 140 560 100 560 {lab=PD}
C {lab_pin.sym} 100 560 0 0 {name=l133 sig_type=std_logic lab=PD}
N 180 560 220 560 {lab=VDD}
C {lab_pin.sym} 220 560 0 1 {name=l134 sig_type=std_logic lab=VDD}
N 180 530 180 500 {lab=VDD}
C {lab_pin.sym} 180 500 0 1 {name=l135 sig_type=std_logic lab=VDD}
N 180 590 180 620 {lab=PD}
C {lab_pin.sym} 180 620 0 1 {name=l136 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 320 560 0 0 {name=MPD11
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 300 560 260 560 {lab=PD}
C {lab_pin.sym} 260 560 0 0 {name=l137 sig_type=std_logic lab=PD}
N 340 560 380 560 {lab=VDD}
C {lab_pin.sym} 380 560 0 1 {name=l138 sig_type=std_logic lab=VDD}
N 340 530 340 500 {lab=VDD}
C {lab_pin.sym} 340 500 0 1 {name=l139 sig_type=std_logic lab=VDD}
N 340 590 340 620 {lab=PD}
C {lab_pin.sym} 340 620 0 1 {name=l140 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 480 560 0 0 {name=MPD12
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 460 560 420 560 {lab=PD}
C {lab_pin.sym} 420 560 0 0 {name=l141 sig_type=std_logic lab=PD}
N 500 560 540 560 {lab=VDD}
C {lab_pin.sym} 540 560 0 1 {name=l142 sig_type=std_logic lab=VDD}
N 500 530 500 500 {lab=VDD}
C {lab_pin.sym} 500 500 0 1 {name=l143 sig_type=std_logic lab=VDD}
N 500 590 500 620 {lab=PD}
C {lab_pin.sym} 500 620 0 1 {name=l144 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 640 560 0 0 {name=MPD13
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 560 580 560 {lab=PD}
C {lab_pin.sym} 580 560 0 0 {name=l145 sig_type=std_logic lab=PD}
N 660 560 700 560 {lab=VDD}
C {lab_pin.sym} 700 560 0 1 {name=l146 sig_type=std_logic lab=VDD}
N 660 530 660 500 {lab=VDD}
C {lab_pin.sym} 660 500 0 1 {name=l147 sig_type=std_logic lab=VDD}
N 660 590 660 620 {lab=PD}
C {lab_pin.sym} 660 620 0 1 {name=l148 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 800 560 0 0 {name=MPD14
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 780 560 740 560 {lab=PD}
C {lab_pin.sym} 740 560 0 0 {name=l149 sig_type=std_logic lab=PD}
N 820 560 860 560 {lab=VDD}
C {lab_pin.sym} 860 560 0 1 {name=l150 sig_type=std_logic lab=VDD}
N 820 530 820 500 {lab=VDD}
C {lab_pin.sym} 820 500 0 1 {name=l151 sig_type=std_logic lab=VDD}
N 820 590 820 620 {lab=PD}
C {lab_pin.sym} 820 620 0 1 {name=l152 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 960 560 0 0 {name=MPD15
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 940 560 900 560 {lab=PD}
C {lab_pin.sym} 900 560 0 0 {name=l153 sig_type=std_logic lab=PD}
N 980 560 1020 560 {lab=VDD}
C {lab_pin.sym} 1020 560 0 1 {name=l154 sig_type=std_logic lab=VDD}
N 980 530 980 500 {lab=VDD}
C {lab_pin.sym} 980 500 0 1 {name=l155 sig_type=std_logic lab=VDD}
N 980 590 980 620 {lab=PD}
C {lab_pin.sym} 980 620 0 1 {name=l156 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 420 0 0 {name=MPC
W=1
L=2
nf=1
mult=1
ad=0.29
pd=2.58
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1100 420 1060 420 {lab=PD}
C {lab_pin.sym} 1060 420 0 0 {name=l157 sig_type=std_logic lab=PD}
N 1140 420 1180 420 {lab=VDD}
C {lab_pin.sym} 1180 420 0 1 {name=l158 sig_type=std_logic lab=VDD}
N 1140 390 1140 360 {lab=VDD}
C {lab_pin.sym} 1140 360 0 1 {name=l159 sig_type=std_logic lab=VDD}
N 1140 450 1140 480 {lab=ND}
C {lab_pin.sym} 1140 480 0 1 {name=l160 sig_type=std_logic lab=ND}
T {nMOS divider 16:1} -200 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 760 0 0 {name=MND0
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -180 760 -220 760 {lab=ND}
C {lab_pin.sym} -220 760 0 0 {name=l161 sig_type=std_logic lab=ND}
N -140 760 -100 760 {lab=VSS}
C {lab_pin.sym} -100 760 0 1 {name=l162 sig_type=std_logic lab=VSS}
N -140 730 -140 700 {lab=ND}
C {lab_pin.sym} -140 700 0 1 {name=l163 sig_type=std_logic lab=ND}
N -140 790 -140 820 {lab=VSS}
C {lab_pin.sym} -140 820 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MND1
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -20 760 -60 760 {lab=ND}
C {lab_pin.sym} -60 760 0 0 {name=l165 sig_type=std_logic lab=ND}
N 20 760 60 760 {lab=VSS}
C {lab_pin.sym} 60 760 0 1 {name=l166 sig_type=std_logic lab=VSS}
N 20 730 20 700 {lab=ND}
C {lab_pin.sym} 20 700 0 1 {name=l167 sig_type=std_logic lab=ND}
N 20 790 20 820 {lab=VSS}
C {lab_pin.sym} 20 820 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 760 0 0 {name=MND2
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 140 760 100 760 {lab=ND}
C {lab_pin.sym} 100 760 0 0 {name=l169 sig_type=std_logic lab=ND}
N 180 760 220 760 {lab=VSS}
C {lab_pin.sym} 220 760 0 1 {name=l170 sig_type=std_logic lab=VSS}
N 180 730 180 700 {lab=ND}
C {lab_pin.sym} 180 700 0 1 {name=l171 sig_type=std_logic lab=ND}
N 180 790 180 820 {lab=VSS}
C {lab_pin.sym} 180 820 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 760 0 0 {name=MND3
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 300 760 260 760 {lab=ND}
C {lab_pin.sym} 260 760 0 0 {name=l173 sig_type=std_logic lab=ND}
N 340 760 380 760 {lab=VSS}
C {lab_pin.sym} 380 760 0 1 {name=l174 sig_type=std_logic lab=VSS}
N 340 730 340 700 {lab=ND}
C {lab_pin.sym} 340 700 0 1 {name=l175 sig_type=std_logic lab=ND}
N 340 790 340 820 {lab=VSS}
C {lab_pin.sym} 340 820 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 760 0 0 {name=MND4
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 460 760 420 760 {lab=ND}
C {lab_pin.sym} 420 760 0 0 {name=l177 sig_type=std_logic lab=ND}
N 500 760 540 760 {lab=VSS}
C {lab_pin.sym} 540 760 0 1 {name=l178 sig_type=std_logic lab=VSS}
N 500 730 500 700 {lab=ND}
C {lab_pin.sym} 500 700 0 1 {name=l179 sig_type=std_logic lab=ND}
N 500 790 500 820 {lab=VSS}
C {lab_pin.sym} 500 820 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 760 0 0 {name=MND5
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 760 580 760 {lab=ND}
C {lab_pin.sym} 580 760 0 0 {name=l181 sig_type=std_logic lab=ND}
N 660 760 700 760 {lab=VSS}
C {lab_pin.sym} 700 760 0 1 {name=l182 sig_type=std_logic lab=VSS}
N 660 730 660 700 {lab=ND}
C {lab_pin.sym} 660 700 0 1 {name=l183 sig_type=std_logic lab=ND}
N 660 790 660 820 {lab=VSS}
C {lab_pin.sym} 660 820 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 760 0 0 {name=MND6
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 780 760 740 760 {lab=ND}
C {lab_pin.sym} 740 760 0 0 {name=l185 sig_type=std_logic lab=ND}
N 820 760 860 760 {lab=VSS}
C {lab_pin.sym} 860 760 0 1 {name=l186 sig_type=std_logic lab=VSS}
N 820 730 820 700 {lab=ND}
C {lab_pin.sym} 820 700 0 1 {name=l187 sig_type=std_logic lab=ND}
N 820 790 820 820 {lab=VSS}
C {lab_pin.sym} 820 820 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 760 0 0 {name=MND7
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 940 760 900 760 {lab=ND}
C {lab_pin.sym} 900 760 0 0 {name=l189 sig_type=std_logic lab=ND}
N 980 760 1020 760 {lab=VSS}
C {lab_pin.sym} 1020 760 0 1 {name=l190 sig_type=std_logic lab=VSS}
N 980 730 980 700 {lab=ND}
C {lab_pin.sym} 980 700 0 1 {name=l191 sig_type=std_logic lab=ND}
N 980 790 980 820 {lab=VSS}
C {lab_pin.sym} 980 820 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 900 0 0 {name=MND8
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -180 900 -220 900 {lab=ND}
C {lab_pin.sym} -220 900 0 0 {name=l193 sig_type=std_logic lab=ND}
N -140 900 -100 900 {lab=VSS}
C {lab_pin.sym} -100 900 0 1 {name=l194 sig_type=std_logic lab=VSS}
N -140 870 -140 840 {lab=ND}
C {lab_pin.sym} -140 840 0 1 {name=l195 sig_type=std_logic lab=ND}
N -140 930 -140 960 {lab=VSS}
C {lab_pin.sym} -140 960 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MND9
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -20 900 -60 900 {lab=ND}
C {lab_pin.sym} -60 900 0 0 {name=l197 sig_type=std_logic lab=ND}
N 20 900 60 900 {lab=VSS}
C {lab_pin.sym} 60 900 0 1 {name=l198 sig_type=std_logic lab=VSS}
N 20 870 20 840 {lab=ND}
C {lab_pin.sym} 20 840 0 1 {name=l199 sig_type=std_logic lab=ND}
N 20 930 20 960 {lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 900 0 0 {name=MND10
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 140 900 100 900 {lab=ND}
C {lab_pin.sym} 100 900 0 0 {name=l201 sig_type=std_logic lab=ND}
N 180 900 220 900 {lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=l202 sig_type=std_logic lab=VSS}
N 180 870 180 840 {lab=ND}
C {lab_pin.sym} 180 840 0 1 {name=l203 sig_type=std_logic lab=ND}
N 180 930 180 960 {lab=VSS}
C {lab_pin.sym} 180 960 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 900 0 0 {name=MND11
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 300 900 260 900 {lab=ND}
C {lab_pin.sym} 260 900 0 0 {name=l205 sig_type=std_logic lab=ND}
N 340 900 380 900 {lab=VSS}
C {lab_pin.sym} 380 900 0 1 {name=l206 sig_type=std_logic lab=VSS}
N 340 870 340 840 {lab=ND}
C {lab_pin.sym} 340 840 0 1 {name=l207 sig_type=std_logic lab=ND}
N 340 930 340 960 {lab=VSS}
C {lab_pin.sym} 340 960 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 900 0 0 {name=MND12
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 460 900 420 900 {lab=ND}
C {lab_pin.sym} 420 900 0 0 {name=l209 sig_type=std_logic lab=ND}
N 500 900 540 900 {lab=VSS}
C {lab_pin.sym} 540 900 0 1 {name=l210 sig_type=std_logic lab=VSS}
N 500 870 500 840 {lab=ND}
C {lab_pin.sym} 500 840 0 1 {name=l211 sig_type=std_logic lab=ND}
N 500 930 500 960 {lab=VSS}
C {lab_pin.sym} 500 960 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=MND13
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 900 580 900 {lab=ND}
C {lab_pin.sym} 580 900 0 0 {name=l213 sig_type=std_logic lab=ND}
N 660 900 700 900 {lab=VSS}
C {lab_pin.sym} 700 900 0 1 {name=l214 sig_type=std_logic lab=VSS}
N 660 870 660 840 {lab=ND}
C {lab_pin.sym} 660 840 0 1 {name=l215 sig_type=std_logic lab=ND}
N 660 930 660 960 {lab=VSS}
C {lab_pin.sym} 660 960 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MND14
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 780 900 740 900 {lab=ND}
C {lab_pin.sym} 740 900 0 0 {name=l217 sig_type=std_logic lab=ND}
N 820 900 860 900 {lab=VSS}
C {lab_pin.sym} 860 900 0 1 {name=l218 sig_type=std_logic lab=VSS}
N 820 870 820 840 {lab=ND}
C {lab_pin.sym} 820 840 0 1 {name=l219 sig_type=std_logic lab=ND}
N 820 930 820 960 {lab=VSS}
C {lab_pin.sym} 820 960 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=MND15
W=1
L=2
nf=1
mult=1
ad=0.145
pd=1.29
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 940 900 900 900 {lab=ND}
C {lab_pin.sym} 900 900 0 0 {name=l221 sig_type=std_logic lab=ND}
N 980 900 1020 900 {lab=VSS}
C {lab_pin.sym} 1020 900 0 1 {name=l222 sig_type=std_logic lab=VSS}
N 980 870 980 840 {lab=ND}
C {lab_pin.sym} 980 840 0 1 {name=l223 sig_type=std_logic lab=ND}
N 980 930 980 960 {lab=VSS}
C {lab_pin.sym} 980 960 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 760 0 0 {name=MNC
W=1
L=2
nf=1
mult=1
ad=0.29
pd=2.58
as=0.145
ps=1.29
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1100 760 1060 760 {lab=ND}
C {lab_pin.sym} 1060 760 0 0 {name=l225 sig_type=std_logic lab=ND}
N 1140 760 1180 760 {lab=VSS}
C {lab_pin.sym} 1180 760 0 1 {name=l226 sig_type=std_logic lab=VSS}
N 1140 730 1140 700 {lab=GP}
C {lab_pin.sym} 1140 700 0 1 {name=l227 sig_type=std_logic lab=GP}
N 1140 790 1140 820 {lab=VSS}
C {lab_pin.sym} 1140 820 0 1 {name=l228 sig_type=std_logic lab=VSS}
