* half-bitline precharge, equalizer and keeper
.subckt prech BL BLB PCHB VPRE VDD

* precharge, sized to restore a boosted bitline from -0.3 V within 1 ns at 1.40 V ss 0 C
XMPBL BL PCHB VPRE VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBLB BLB PCHB VPRE VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equalizer
XMEQ BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* keeper
* Each side is gated by the other bitline, so only the high side conducts, and never against
* the write driver or the falling bitline of a read. In a write it holds the high bitline
* against the accessed cell until the cell flips.
XMKBL BL BLB VPRE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKBLB BLB BL VPRE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends prech
