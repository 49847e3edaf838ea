* wiring_small, a made-up extraction with the net G in pieces
.subckt khn_prres A B VSS
Cw0 g VSS 1e-12
.ends khn_prres
.subckt khn_lpf X OUT VDD VSS
X0 VSS__label3xt0 g oc__a_2_3t0 VSS__label3xt1 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X1 g__a_1t0 VSS__label3xt2 sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X2 G__a_1t1 y__w_5_6t0 VDD__label2xt0 VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
Rw0 g g__a_1t0 48.5
Rw1 g__a_1t0 G__a_1t1 13.7
Cw0 g VSS 2.5e-15
Cw1 VSS__label3xt2 g__a_1t0 1.25e-15
Cw2 G__a_1t1 VSS__label3xn4 5e-17
Cw3 g__a_1t0 y__w_5_6t0 3.5e-16
Cw4 OUT__label1xn0 g 2e-18
Cw5 g g__a_1t0 7e-16
Cw6 y__w_5_6t0 VSS 4e-15
Cw7 X VDD__label2xt0 1e-16
.ends khn_lpf
