* two data slices and the replica of an extracted wa_core, shortened by hand
.subckt wa_core BLU0 BLU1 RBLW WE RANGE WDONE VDD VSS
X1 VDD ws0 ndg0 VDD sky130_fd_pr__pfet_01v8 ad=0.705 pd=3.94 as=0.705 ps=3.94 w=1.5 l=0.15
X2 xslice0_nb ws0 ndg0 VSS sky130_fd_pr__nfet_01v8 ad=0.47 pd=2.94 as=0.47 ps=2.94 w=1 l=0.15
X3 ndg0 ws0 xslice0_ndg_s VSS sky130_fd_pr__nfet_01v8 ad=0.94 pd=4.94 as=0.65 ps=2.65 w=2 l=0.15
X4 xslice0_nb ndg0 VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X5 xslice0_nb plate sky130_fd_pr__cap_mim_m3_1 l=2.7 w=2.7
X6 platel xslice0_nb sky130_fd_pr__cap_mim_m3_1 l=3.4 w=2.7
X7 ndg1 ws0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.705 pd=3.94 as=0.705 ps=3.94 w=1.5 l=0.15
X8 ndg1 ws0 xslice1_nb VSS sky130_fd_pr__nfet_01v8 ad=0.47 pd=2.94 as=0.47 ps=2.94 w=1 l=0.15
X9 xslice1_ndg_s ws0 ndg1 VSS sky130_fd_pr__nfet_01v8 ad=0.94 pd=4.94 as=0.65 ps=2.65 w=2 l=0.15
X10 xslice1_nb plate sky130_fd_pr__cap_mim_m3_1 l=2.7 w=2.7
X11 xslice1_nb platel sky130_fd_pr__cap_mim_m3_1 l=3.4 w=2.7
X12 VDD ws0 ndr VDD sky130_fd_pr__pfet_01v8 ad=0.705 pd=3.94 as=0.705 ps=3.94 w=1.5 l=0.15
X13 xreplica_nb plate sky130_fd_pr__cap_mim_m3_1 l=2.7 w=2.7
Cw1 ndg0 ws0 8.0502e-16
.ends
