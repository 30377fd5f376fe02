* Plate command of the nominal range
.subckt platecmd FIRE WS1 VDD VSS

* clear, an inverter of FIRE beside the chain, drives the reset, so that pc1 keeps its old load
XMPclr clear FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNclr clear FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Six stages, slow enough that at the bottom of the range Nd lets go first and the replica's Nd gate
* fires the plate, as in the low range; higher up the starved release slips behind this command.
* The pull-downs of pc1, pc3 and pc5 are wider than the others, so that the chain keeps its old
* delay with the wiring that the reset added (FIRE's longer line, pc5 running to the NOR's row).
XMPpc1 pc1 FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNpc1 pc1 FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.3 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMPpc2 pc2 pc1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNpc2 pc2 pc1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPpc3 pc3 pc2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNpc3 pc3 pc2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPpc4 pc4 pc3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNpc4 pc4 pc3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPpc5 pc5 pc4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNpc5 pc5 pc4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WS1 = nor(clear, pc5): it rises at the end of the chain as before, but falls one stage after FIRE.
* The series pull-ups share their fingers' width. clear is low long before pc5 falls, so its device is
* the wide one, and the pair is a little stronger than the old 1.68 um pull-up to carry the longer wiring.
XMPws1r ws1_p clear VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
XMPws1 WS1 pc5 ws1_p VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNws1 WS1 pc5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset, as strong as the chain's own pull-down
XMNws1r WS1 clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends platecmd
