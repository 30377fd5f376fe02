* Release of Nd and the WS0 line driver
.subckt release FIREB REC RANGEB WBIAS WS0 VDD VSS

* Nd release: rel = nor(fireb, rec), its pull-up starved in the nominal range
* In the low range the rangeb device carries the whole current and Nd lets go ahead of the
* plate. In the nominal range only the WBIAS mirror and the floor device pull rel up, and the
* WBIAS current falls as VDD rises, so the release slips behind the plate edge.
* Current sources on the supply side and small switches at the output: the source node is
* small beside rel and its load, so the jump it gives rel when fireb falls stays under 0.3 V.
XMPrla rel_a rangeb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPrlw rel_a WBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* floor current; above the stack's knee it is too small for Nd to let go within the write
* (WS0 stays low at tt and 1.8 V), so Nd drains the kick there
XMPrlf rel_a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPrlc rel_b fireb rel_a VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPrlb rel rec rel_b VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNrla rel fireb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNrlb rel rec VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* defined load: one small inverter, then the WS0 line driver
XMPrlo relb rel VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNrlo relb rel VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPws0 WS0 relb VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNws0 WS0 relb VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends release
