v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KHN FVF low-pass integrator} -420 -640 0 0 0.6 0.6 {}
T {input branch} 80 180 0 0 0.3 0.3 {}
T {gate resistor RG} 540 60 0 0 0.3 0.3 {}
T {C = 2 pF} 800 40 0 0 0.3 0.3 {}
T {output branch} 1220 180 0 0 0.3 0.3 {}
C {param.sym} -420 -560 0 0 {name=SIZES
value="w_m1=1 l_m1=8 nf_m1=1
+ w_out=1 l_out=8 nf_out=1
+ w_mf=4 l_mf=1 nf_mf=1
+ w_casc=4 l_casc=1 nf_casc=1
+ w_mb=4 l_mb=2 nf_mb=1
+ w_cap=22 l_cap=22"}
C {ipin.sym} -340 -380 0 0 {name=p1 lab=VBF}
C {ipin.sym} -340 -350 0 0 {name=p2 lab=VBP}
C {ipin.sym} -340 -320 0 0 {name=p3 lab=VCP}
C {ipin.sym} -340 -290 0 0 {name=p4 lab=VCN}
C {ipin.sym} -340 -260 0 0 {name=p5 lab=VBN}
C {iopin.sym} -420 -220 0 0 {name=p6 lab=VDD}
C {iopin.sym} -420 -190 0 0 {name=p7 lab=VSS}
N 20 -230 20 -260 {lab=VDD}
N 300 -230 300 -260 {lab=VDD}
N 20 -260 300 -260 {lab=VDD}
C {lab_pin.sym} 20 -260 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MBA
W=\{w_mb\}
L=\{l_mb\}
nf=\{nf_mb\}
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
N -20 -200 -60 -200 {lab=VBP}
C {lab_pin.sym} -60 -200 0 0 {name=l2 sig_type=std_logic lab=VBP}
N 20 -200 60 -200 {lab=VDD}
C {lab_pin.sym} 60 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 -200 0 0 {name=MBB
W=\{w_mb\}
L=\{l_mb\}
nf=\{nf_mb\}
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
N 260 -200 220 -200 {lab=VBP}
C {lab_pin.sym} 220 -200 0 0 {name=l4 sig_type=std_logic lab=VBP}
N 300 -200 340 -200 {lab=VDD}
C {lab_pin.sym} 340 -200 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 20 -170 20 -130 {lab=Y}
N 20 -130 20 -90 {lab=Y}
N 300 -170 300 -130 {lab=Y}
N 300 -130 300 -90 {lab=Y}
N 20 -130 300 -130 {lab=Y}
N 300 -130 420 -130 {lab=Y}
N 420 -130 520 -130 {lab=Y}
C {lab_pin.sym} 420 -130 0 0 {name=l6 sig_type=std_logic lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MFA
W=\{w_mf\}
L=\{l_mf\}
nf=\{nf_mf\}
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
N -20 -60 -60 -60 {lab=VBF}
C {lab_pin.sym} -60 -60 0 0 {name=l7 sig_type=std_logic lab=VBF}
N 20 -60 60 -60 {lab=VSS}
C {lab_pin.sym} 60 -60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 -60 0 0 {name=MFB
W=\{w_mf\}
L=\{l_mf\}
nf=\{nf_mf\}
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
N 260 -60 220 -60 {lab=VBF}
C {lab_pin.sym} 220 -60 0 0 {name=l9 sig_type=std_logic lab=VBF}
N 300 -60 340 -60 {lab=VSS}
C {lab_pin.sym} 340 -60 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 20 -30 20 10 {lab=X}
N 20 10 20 50 {lab=X}
N 300 -30 300 10 {lab=X}
N 300 10 300 50 {lab=X}
N 20 10 300 10 {lab=X}
N -60 10 20 10 {lab=X}
C {ipin.sym} -60 10 0 0 {name=p8 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M1A
W=\{w_m1\}
L=\{l_m1\}
nf=\{nf_m1\}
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
N -20 80 -60 80 {lab=Y}
C {lab_pin.sym} -60 80 0 0 {name=l11 sig_type=std_logic lab=Y}
N 20 80 60 80 {lab=VSS}
C {lab_pin.sym} 60 80 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 80 0 0 {name=M1B
W=\{w_m1\}
L=\{l_m1\}
nf=\{nf_m1\}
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
N 260 80 220 80 {lab=Y}
C {lab_pin.sym} 220 80 0 0 {name=l13 sig_type=std_logic lab=Y}
N 300 80 340 80 {lab=VSS}
C {lab_pin.sym} 340 80 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 20 110 20 140 {lab=VSS}
N 300 110 300 140 {lab=VSS}
N 20 140 300 140 {lab=VSS}
C {lab_pin.sym} 20 140 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {khn_prres.sym} 600 -90 0 0 {name=XRG}
N 520 -90 480 -90 {lab=VCP}
C {lab_pin.sym} 480 -90 0 0 {name=l16 sig_type=std_logic lab=VCP}
N 520 -70 480 -70 {lab=VCN}
C {lab_pin.sym} 480 -70 0 0 {name=l17 sig_type=std_logic lab=VCN}
N 520 -50 480 -50 {lab=VBN}
C {lab_pin.sym} 480 -50 0 0 {name=l18 sig_type=std_logic lab=VBN}
N 600 -170 600 -200 {lab=VDD}
C {lab_pin.sym} 600 -200 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 600 -10 600 20 {lab=VSS}
C {lab_pin.sym} 600 20 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 680 -130 760 -130 {lab=G}
N 760 -130 920 -130 {lab=G}
C {lab_pin.sym} 920 -130 0 1 {name=l21 sig_type=std_logic lab=G}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -60 0 0 {name=C1 model=cap_mim_m3_1 W=\{w_cap\} L=\{l_cap\} MF=1 spiceprefix=X}
N 760 -90 760 -130 {lab=G}
N 760 -30 760 0 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -60 0 0 {name=C2 model=cap_mim_m3_1 W=\{w_cap\} L=\{l_cap\} MF=1 spiceprefix=X}
N 920 -90 920 -130 {lab=G}
N 920 -30 920 0 {lab=VSS}
N 760 0 920 0 {lab=VSS}
C {lab_pin.sym} 760 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 1140 -90 1140 -130 {lab=OUT}
N 1420 -90 1420 -130 {lab=OUT}
N 1140 -130 1420 -130 {lab=OUT}
N 1420 -130 1480 -130 {lab=OUT}
C {opin.sym} 1480 -130 0 0 {name=p9 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -60 0 0 {name=CA
W=\{w_casc\}
L=\{l_casc\}
nf=\{nf_casc\}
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
N 1100 -60 1060 -60 {lab=VBF}
C {lab_pin.sym} 1060 -60 0 0 {name=l23 sig_type=std_logic lab=VBF}
N 1140 -60 1180 -60 {lab=VSS}
C {lab_pin.sym} 1180 -60 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=CB
W=\{w_casc\}
L=\{l_casc\}
nf=\{nf_casc\}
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
N 1380 -60 1340 -60 {lab=VBF}
C {lab_pin.sym} 1340 -60 0 0 {name=l25 sig_type=std_logic lab=VBF}
N 1420 -60 1460 -60 {lab=VSS}
C {lab_pin.sym} 1460 -60 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 1140 -30 1140 10 {lab=OC}
N 1140 10 1140 50 {lab=OC}
N 1420 -30 1420 10 {lab=OC}
N 1420 10 1420 50 {lab=OC}
N 1140 10 1420 10 {lab=OC}
C {lab_pin.sym} 1140 10 0 0 {name=l27 sig_type=std_logic lab=OC}
C {sky130_fd_pr/nfet_01v8.sym} 1120 80 0 0 {name=OA
W=\{w_out\}
L=\{l_out\}
nf=\{nf_out\}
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
N 1100 80 1060 80 {lab=G}
C {lab_pin.sym} 1060 80 0 0 {name=l28 sig_type=std_logic lab=G}
N 1140 80 1180 80 {lab=VSS}
C {lab_pin.sym} 1180 80 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=OB
W=\{w_out\}
L=\{l_out\}
nf=\{nf_out\}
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
N 1380 80 1340 80 {lab=G}
C {lab_pin.sym} 1340 80 0 0 {name=l30 sig_type=std_logic lab=G}
N 1420 80 1460 80 {lab=VSS}
C {lab_pin.sym} 1460 80 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 1140 110 1140 140 {lab=VSS}
N 1420 110 1420 140 {lab=VSS}
N 1140 140 1420 140 {lab=VSS}
C {lab_pin.sym} 1140 140 0 0 {name=l32 sig_type=std_logic lab=VSS}
