* pgvt: threshold of the bitcell's pass gate at a constant drain current, for its mismatch sigma
Vd d 0 0.05
Vg g 0 0
XPG d g 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
.dc Vg 0 1.2 1m

.control
run
* 100 nA per square
meas dc vt when i(Vd)=-0.22u
let vt_mv = vt * 1000
echo "vt_mv = $&vt_mv"
.endc
.end
