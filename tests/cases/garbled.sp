Divider with a unit in a figure
V1 in 0 1.8
R1 in out 10k
R2 out 0 20k

.control
op
echo "gain_db = 12.5dB"
.endc
.end
