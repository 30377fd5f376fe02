* two slices and the dummies
.subckt wa_core PLATE PLATEL VDD VSS
X11 xslice7_nb platel sky130_fd_pr__cap_mim_m3_1 l=3.4 w=2.7
X34 xslice5_nb plate sky130_fd_pr__cap_mim_m3_1 l=2.7 w=2.7
X36 xslice5_nb platel sky130_fd_pr__cap_mim_m3_1 l=3.4 w=2.7
X58 xslice7_nb plate sky130_fd_pr__cap_mim_m3_1 l=2.7 w=2.7
X60 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2.7 w=2.7
Cw0 xslice5_nb VSS 1.2e-15
.ends
