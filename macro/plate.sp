* Plate-line driver for the boost capacitors
.subckt plate WS1B PLATE VDD VSS

* separate gate drives, so the PMOS is off before the NMOS pulls the plate down
XMPgp gp WS1B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNgp gp WS1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPgn gn WS1B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNgn gn WS1B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output stage: 17 capacitors of 19 fF and the line, about 350 fF, in about 0.1 ns
XMPout PLATE gp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNout PLATE gn VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* plate line: 17 slices at 5 um pitch, 90 um of met3
Cwire PLATE VSS 18f
.ends plate
