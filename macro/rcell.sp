* replica bitcell, storage node q tied low
.subckt rcell BL BLB WL VDD VSS
XPG1 BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68
XPG2 BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68
* q held at ground: PD1 gate on VDD, PU1 gate on VDD
XPD1 q VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XPD2 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38
XPU1 q VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU2 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rcell
