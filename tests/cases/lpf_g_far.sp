* lpf bench with G started far from Y
* G starts at 0 V, and the middle and high VCP sit past the reach of the solver at ss_cold.
.nodeset v(xdut.g)=0
set vcp_mid = 0.40
set vcp_hi = 0.45
