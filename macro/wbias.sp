* Write bias: the release current, falling as VDD rises in the nominal range
.subckt wbias RANGE RANGEB WBIAS VDD VSS

* The four-NFET stack conducts once VDD clears |Vtp| plus the bottom device's Vtn, so its
* current rises steeply with VDD. Its mirror is taken from a reference current into the WBIAS
* diode, so WBIAS and the release current fall as VDD rises, down to the floor device alone.
XMPrg rangeb RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNrg rangeb RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPload stp stp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPoff stp rangeb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNst4 stp rangeb st3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNst3 st3 rangeb st2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNst2 st2 rangeb st1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNst1 st1 st1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNmir wbn st1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference, off in the low range; what the stack's mirror leaves of it flows in the wbn diode
XMPref wbn RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNdio wbn wbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* turned round onto the PMOS diode that biases the release stage
XMNcp WBIAS wbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPdp WBIAS WBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a long pull-up holds WBIAS at VDD once the stack takes the whole reference, so that the
* node settles within nanoseconds instead of creeping up through the diode's subthreshold
XMPpu WBIAS VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wbias
