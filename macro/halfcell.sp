* Bitcell half: inverter and pass gate
.subckt halfcell IN OUT BL WL VDD VSS
* PG: 0.25 um length holds Vt mismatch near 22 mV
XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* PD: beta 4.2 against PG for read stability
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
* PU: 0.20 um length because a 0.15 um PFET leaks about 26 nA/um at ff 85 C
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends halfcell
