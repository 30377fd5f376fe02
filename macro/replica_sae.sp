* sense enable from the read-replica bitline
.subckt replica_sae RBLR RDEN SAE VDD VSS

* replica bitline detector
* Skewed high (strong PMOS) so that it trips early in the fall of RBLR.
XMDN trip RBLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMDP trip RBLR VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* read cycle gate
XMGN1 saeb trip g1 VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGN2 g1 RDEN VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGP1 saeb trip VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMGP2 saeb RDEN VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output driver
* 16 sense amplifiers and output latches and 300 um of met1, about 300 fF
XMON SAE saeb VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOP SAE saeb VDD VDD sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends replica_sae
