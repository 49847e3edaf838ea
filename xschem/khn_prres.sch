v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KHN pseudo-resistor RG} -420 -460 0 0 0.6 0.6 {}
T {mirror feed} -200 120 0 0 0.3 0.3 {}
T {pMOS follower} 80 120 0 0 0.3 0.3 {}
T {nfet/pfet pair} 360 120 0 0 0.3 0.3 {}
T {nMOS follower} 640 120 0 0 0.3 0.3 {}
C {param.sym} -420 -380 0 0 {name=SIZES
value="w_mn=1 l_mn=2 nf_mn=1
+ w_mp=2 l_mp=2 nf_mp=1
+ w_mfn=1 l_mfn=8 nf_mfn=1
+ w_msp=2 l_msp=2 nf_msp=1
+ w_mfp=2 l_mfp=2 nf_mfp=1
+ w_msn=1 l_msn=6 nf_msn=1
+ w_mdp=1 l_mdp=6 nf_mdp=1
+ w_msc=1 l_msc=6 nf_msc=1"}
C {iopin.sym} -420 -180 0 0 {name=p1 lab=A}
C {iopin.sym} -420 -150 0 0 {name=p2 lab=B}
C {ipin.sym} -340 -110 0 0 {name=p3 lab=VCP}
C {ipin.sym} -340 -80 0 0 {name=p4 lab=VCN}
C {ipin.sym} -340 -50 0 0 {name=p5 lab=VBN}
C {iopin.sym} -420 -10 0 0 {name=p6 lab=VDD}
C {iopin.sym} -420 20 0 0 {name=p7 lab=VSS}
N -140 -200 140 -200 {lab=VDD}
N 140 -200 700 -200 {lab=VDD}
C {lab_pin.sym} -140 -200 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -120 -140 0 1 {name=MDP
W=\{w_mdp\}
L=\{l_mdp\}
nf=\{nf_mdp\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -140 -170 -140 -200 {lab=VDD}
N -140 -140 -180 -140 {lab=VDD}
C {lab_pin.sym} -180 -140 0 0 {name=l2 sig_type=std_logic lab=VDD}
N -140 -110 -140 -70 {lab=PB}
N -140 -70 -140 -30 {lab=PB}
N -140 -70 -80 -70 {lab=PB}
N -80 -70 -80 -140 {lab=PB}
N -100 -140 -80 -140 {lab=PB}
N -80 -140 100 -140 {lab=PB}
C {lab_pin.sym} -80 -70 0 1 {name=l3 sig_type=std_logic lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} -120 0 0 1 {name=MSC
W=\{w_msc\}
L=\{l_msc\}
nf=\{nf_msc\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -100 0 -60 0 {lab=VBN}
C {lab_pin.sym} -60 0 0 1 {name=l4 sig_type=std_logic lab=VBN}
N -140 0 -180 0 {lab=VSS}
C {lab_pin.sym} -180 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
N -140 30 -140 60 {lab=VCN}
C {lab_pin.sym} -140 60 0 0 {name=l6 sig_type=std_logic lab=VCN}
C {sky130_fd_pr/pfet_01v8.sym} 120 -140 0 0 {name=MSN
W=\{w_msn\}
L=\{l_msn\}
nf=\{nf_msn\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 140 -170 140 -200 {lab=VDD}
N 140 -140 180 -140 {lab=VDD}
C {lab_pin.sym} 180 -140 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 140 -110 140 -70 {lab=GN}
N 140 -70 140 -30 {lab=GN}
N 140 -70 220 -70 {lab=GN}
C {lab_pin.sym} 220 -70 0 1 {name=l8 sig_type=std_logic lab=GN}
C {sky130_fd_pr/pfet_01v8.sym} 120 0 0 0 {name=MFP
W=\{w_mfp\}
L=\{l_mfp\}
nf=\{nf_mfp\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 140 0 180 0 {lab=GN}
C {lab_pin.sym} 180 0 0 1 {name=l9 sig_type=std_logic lab=GN}
N 100 0 60 0 {lab=A}
C {lab_pin.sym} 60 0 0 0 {name=l10 sig_type=std_logic lab=A}
N 140 30 140 60 {lab=VSS}
C {lab_pin.sym} 140 60 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN
W=\{w_mn\}
L=\{l_mn\}
nf=\{nf_mn\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 -130 420 -160 {lab=A}
C {lab_pin.sym} 420 -160 0 1 {name=l12 sig_type=std_logic lab=A}
N 380 -100 340 -100 {lab=GN}
C {lab_pin.sym} 340 -100 0 0 {name=l13 sig_type=std_logic lab=GN}
N 420 -100 460 -100 {lab=VSS}
C {lab_pin.sym} 460 -100 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 420 -70 420 -40 {lab=M}
N 420 -40 420 -10 {lab=M}
N 420 -40 460 -40 {lab=M}
C {lab_pin.sym} 460 -40 0 1 {name=l15 sig_type=std_logic lab=M}
C {sky130_fd_pr/pfet_01v8.sym} 400 20 0 0 {name=MP
W=\{w_mp\}
L=\{l_mp\}
nf=\{nf_mp\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 380 20 340 20 {lab=GP}
C {lab_pin.sym} 340 20 0 0 {name=l16 sig_type=std_logic lab=GP}
N 420 20 460 20 {lab=A}
C {lab_pin.sym} 460 20 0 1 {name=l17 sig_type=std_logic lab=A}
N 420 50 420 80 {lab=B}
C {lab_pin.sym} 420 80 0 1 {name=l18 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 680 -140 0 0 {name=MFN
W=\{w_mfn\}
L=\{l_mfn\}
nf=\{nf_mfn\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 700 -170 700 -200 {lab=VDD}
N 660 -140 620 -140 {lab=A}
C {lab_pin.sym} 620 -140 0 0 {name=l19 sig_type=std_logic lab=A}
N 700 -140 740 -140 {lab=VSS}
C {lab_pin.sym} 740 -140 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 700 -110 700 -70 {lab=GP}
N 700 -70 700 -30 {lab=GP}
N 700 -70 740 -70 {lab=GP}
C {lab_pin.sym} 740 -70 0 1 {name=l21 sig_type=std_logic lab=GP}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MSP
W=\{w_msp\}
L=\{l_msp\}
nf=\{nf_msp\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 660 0 620 0 {lab=VBN}
C {lab_pin.sym} 620 0 0 0 {name=l22 sig_type=std_logic lab=VBN}
N 700 0 740 0 {lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 700 30 700 60 {lab=VCP}
C {lab_pin.sym} 700 60 0 1 {name=l24 sig_type=std_logic lab=VCP}
