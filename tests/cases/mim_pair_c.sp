* C of the two MIM units of khn_lpf
va top 0 dc 0 ac 1
xc1 top 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 top 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.control
set num_threads=1
ac lin 1 1k 1k
let c = abs(i(va))/(2*pi*1e3)
echo "c_f = $&c"
.endc
.end
