* C on G of khn_lpf in the lpf bench: the two MIM units and the gates of every output unit
.param vg = 0.85

* VBF as the bench makes it, for the cascodes of the output units
vddb vddb 0 {vdd}
ibf vddb vbf 1u
xdf1 vbf vbf nbf 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
xdf2 nbf nbf 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1
vload load 0 0.9

* G held at the bench's Y, with the MIM pair; the test adds the output units
va g 0 dc {vg} ac 1
xc1 g 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 g 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
set num_threads=1
op
ac lin 1 1k 1k
let c = abs(imag(i(va)))/(2*pi*1e3)
echo "c_f = $&c"
.endc
.end
