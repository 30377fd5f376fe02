* Idle leakage of one half-array, per bit
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/macro/bitcell.sp

* separate supplies so that the drivers' own leakage is left out
Vcell vcell 0 {vdd}
Vpre vpre 0 {vdd}
Vlogic vlogic 0 {vdd}

* wordlines and precharge enable held low by their drivers
Vidle idle 0 0
Xwl0 idle 0 0 vlogic vlogic wl0 sky130_fd_sc_hd__buf_2
Xwl1 idle 0 0 vlogic vlogic wl1 sky130_fd_sc_hd__buf_2
Xwl2 idle 0 0 vlogic vlogic wl2 sky130_fd_sc_hd__buf_2
Xwl3 idle 0 0 vlogic vlogic wl3 sky130_fd_sc_hd__buf_2
Xwl4 idle 0 0 vlogic vlogic wl4 sky130_fd_sc_hd__buf_2
Xwl5 idle 0 0 vlogic vlogic wl5 sky130_fd_sc_hd__buf_2
Xwl6 idle 0 0 vlogic vlogic wl6 sky130_fd_sc_hd__buf_2
Xwl7 idle 0 0 vlogic vlogic wl7 sky130_fd_sc_hd__buf_2
Xpchb idle 0 0 vlogic vlogic pchb sky130_fd_sc_hd__buf_2

* precharge devices, on
XPbl0 bl0 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb0 blb0 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl1 bl1 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb1 blb1 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl2 bl2 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb2 blb2 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl3 bl3 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb3 blb3 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl4 bl4 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb4 blb4 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl5 bl5 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb5 blb5 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl6 bl6 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb6 blb6 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl7 bl7 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb7 blb7 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl8 bl8 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb8 blb8 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl9 bl9 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb9 blb9 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl10 bl10 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb10 blb10 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl11 bl11 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb11 blb11 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl12 bl12 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb12 blb12 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl13 bl13 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb13 blb13 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl14 bl14 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb14 blb14 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPbl15 bl15 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPblb15 blb15 pchb vpre vpre sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bitline wire, 20 um of met1 each
Cbl0 bl0 0 4f
Cblb0 blb0 0 4f
Cbl1 bl1 0 4f
Cblb1 blb1 0 4f
Cbl2 bl2 0 4f
Cblb2 blb2 0 4f
Cbl3 bl3 0 4f
Cblb3 blb3 0 4f
Cbl4 bl4 0 4f
Cblb4 blb4 0 4f
Cbl5 bl5 0 4f
Cblb5 blb5 0 4f
Cbl6 bl6 0 4f
Cblb6 blb6 0 4f
Cbl7 bl7 0 4f
Cblb7 blb7 0 4f
Cbl8 bl8 0 4f
Cblb8 blb8 0 4f
Cbl9 bl9 0 4f
Cblb9 blb9 0 4f
Cbl10 bl10 0 4f
Cblb10 blb10 0 4f
Cbl11 bl11 0 4f
Cblb11 blb11 0 4f
Cbl12 bl12 0 4f
Cblb12 blb12 0 4f
Cbl13 bl13 0 4f
Cblb13 blb13 0 4f
Cbl14 bl14 0 4f
Cblb14 blb14 0 4f
Cbl15 bl15 0 4f
Cblb15 blb15 0 4f

* cells
Xr0c0 bl0 blb0 wl0 vcell 0 bitcell
Xr0c1 bl1 blb1 wl0 vcell 0 bitcell
Xr0c2 bl2 blb2 wl0 vcell 0 bitcell
Xr0c3 bl3 blb3 wl0 vcell 0 bitcell
Xr0c4 bl4 blb4 wl0 vcell 0 bitcell
Xr0c5 bl5 blb5 wl0 vcell 0 bitcell
Xr0c6 bl6 blb6 wl0 vcell 0 bitcell
Xr0c7 bl7 blb7 wl0 vcell 0 bitcell
Xr0c8 bl8 blb8 wl0 vcell 0 bitcell
Xr0c9 bl9 blb9 wl0 vcell 0 bitcell
Xr0c10 bl10 blb10 wl0 vcell 0 bitcell
Xr0c11 bl11 blb11 wl0 vcell 0 bitcell
Xr0c12 bl12 blb12 wl0 vcell 0 bitcell
Xr0c13 bl13 blb13 wl0 vcell 0 bitcell
Xr0c14 bl14 blb14 wl0 vcell 0 bitcell
Xr0c15 bl15 blb15 wl0 vcell 0 bitcell
Xr1c0 bl0 blb0 wl1 vcell 0 bitcell
Xr1c1 bl1 blb1 wl1 vcell 0 bitcell
Xr1c2 bl2 blb2 wl1 vcell 0 bitcell
Xr1c3 bl3 blb3 wl1 vcell 0 bitcell
Xr1c4 bl4 blb4 wl1 vcell 0 bitcell
Xr1c5 bl5 blb5 wl1 vcell 0 bitcell
Xr1c6 bl6 blb6 wl1 vcell 0 bitcell
Xr1c7 bl7 blb7 wl1 vcell 0 bitcell
Xr1c8 bl8 blb8 wl1 vcell 0 bitcell
Xr1c9 bl9 blb9 wl1 vcell 0 bitcell
Xr1c10 bl10 blb10 wl1 vcell 0 bitcell
Xr1c11 bl11 blb11 wl1 vcell 0 bitcell
Xr1c12 bl12 blb12 wl1 vcell 0 bitcell
Xr1c13 bl13 blb13 wl1 vcell 0 bitcell
Xr1c14 bl14 blb14 wl1 vcell 0 bitcell
Xr1c15 bl15 blb15 wl1 vcell 0 bitcell
Xr2c0 bl0 blb0 wl2 vcell 0 bitcell
Xr2c1 bl1 blb1 wl2 vcell 0 bitcell
Xr2c2 bl2 blb2 wl2 vcell 0 bitcell
Xr2c3 bl3 blb3 wl2 vcell 0 bitcell
Xr2c4 bl4 blb4 wl2 vcell 0 bitcell
Xr2c5 bl5 blb5 wl2 vcell 0 bitcell
Xr2c6 bl6 blb6 wl2 vcell 0 bitcell
Xr2c7 bl7 blb7 wl2 vcell 0 bitcell
Xr2c8 bl8 blb8 wl2 vcell 0 bitcell
Xr2c9 bl9 blb9 wl2 vcell 0 bitcell
Xr2c10 bl10 blb10 wl2 vcell 0 bitcell
Xr2c11 bl11 blb11 wl2 vcell 0 bitcell
Xr2c12 bl12 blb12 wl2 vcell 0 bitcell
Xr2c13 bl13 blb13 wl2 vcell 0 bitcell
Xr2c14 bl14 blb14 wl2 vcell 0 bitcell
Xr2c15 bl15 blb15 wl2 vcell 0 bitcell
Xr3c0 bl0 blb0 wl3 vcell 0 bitcell
Xr3c1 bl1 blb1 wl3 vcell 0 bitcell
Xr3c2 bl2 blb2 wl3 vcell 0 bitcell
Xr3c3 bl3 blb3 wl3 vcell 0 bitcell
Xr3c4 bl4 blb4 wl3 vcell 0 bitcell
Xr3c5 bl5 blb5 wl3 vcell 0 bitcell
Xr3c6 bl6 blb6 wl3 vcell 0 bitcell
Xr3c7 bl7 blb7 wl3 vcell 0 bitcell
Xr3c8 bl8 blb8 wl3 vcell 0 bitcell
Xr3c9 bl9 blb9 wl3 vcell 0 bitcell
Xr3c10 bl10 blb10 wl3 vcell 0 bitcell
Xr3c11 bl11 blb11 wl3 vcell 0 bitcell
Xr3c12 bl12 blb12 wl3 vcell 0 bitcell
Xr3c13 bl13 blb13 wl3 vcell 0 bitcell
Xr3c14 bl14 blb14 wl3 vcell 0 bitcell
Xr3c15 bl15 blb15 wl3 vcell 0 bitcell
Xr4c0 bl0 blb0 wl4 vcell 0 bitcell
Xr4c1 bl1 blb1 wl4 vcell 0 bitcell
Xr4c2 bl2 blb2 wl4 vcell 0 bitcell
Xr4c3 bl3 blb3 wl4 vcell 0 bitcell
Xr4c4 bl4 blb4 wl4 vcell 0 bitcell
Xr4c5 bl5 blb5 wl4 vcell 0 bitcell
Xr4c6 bl6 blb6 wl4 vcell 0 bitcell
Xr4c7 bl7 blb7 wl4 vcell 0 bitcell
Xr4c8 bl8 blb8 wl4 vcell 0 bitcell
Xr4c9 bl9 blb9 wl4 vcell 0 bitcell
Xr4c10 bl10 blb10 wl4 vcell 0 bitcell
Xr4c11 bl11 blb11 wl4 vcell 0 bitcell
Xr4c12 bl12 blb12 wl4 vcell 0 bitcell
Xr4c13 bl13 blb13 wl4 vcell 0 bitcell
Xr4c14 bl14 blb14 wl4 vcell 0 bitcell
Xr4c15 bl15 blb15 wl4 vcell 0 bitcell
Xr5c0 bl0 blb0 wl5 vcell 0 bitcell
Xr5c1 bl1 blb1 wl5 vcell 0 bitcell
Xr5c2 bl2 blb2 wl5 vcell 0 bitcell
Xr5c3 bl3 blb3 wl5 vcell 0 bitcell
Xr5c4 bl4 blb4 wl5 vcell 0 bitcell
Xr5c5 bl5 blb5 wl5 vcell 0 bitcell
Xr5c6 bl6 blb6 wl5 vcell 0 bitcell
Xr5c7 bl7 blb7 wl5 vcell 0 bitcell
Xr5c8 bl8 blb8 wl5 vcell 0 bitcell
Xr5c9 bl9 blb9 wl5 vcell 0 bitcell
Xr5c10 bl10 blb10 wl5 vcell 0 bitcell
Xr5c11 bl11 blb11 wl5 vcell 0 bitcell
Xr5c12 bl12 blb12 wl5 vcell 0 bitcell
Xr5c13 bl13 blb13 wl5 vcell 0 bitcell
Xr5c14 bl14 blb14 wl5 vcell 0 bitcell
Xr5c15 bl15 blb15 wl5 vcell 0 bitcell
Xr6c0 bl0 blb0 wl6 vcell 0 bitcell
Xr6c1 bl1 blb1 wl6 vcell 0 bitcell
Xr6c2 bl2 blb2 wl6 vcell 0 bitcell
Xr6c3 bl3 blb3 wl6 vcell 0 bitcell
Xr6c4 bl4 blb4 wl6 vcell 0 bitcell
Xr6c5 bl5 blb5 wl6 vcell 0 bitcell
Xr6c6 bl6 blb6 wl6 vcell 0 bitcell
Xr6c7 bl7 blb7 wl6 vcell 0 bitcell
Xr6c8 bl8 blb8 wl6 vcell 0 bitcell
Xr6c9 bl9 blb9 wl6 vcell 0 bitcell
Xr6c10 bl10 blb10 wl6 vcell 0 bitcell
Xr6c11 bl11 blb11 wl6 vcell 0 bitcell
Xr6c12 bl12 blb12 wl6 vcell 0 bitcell
Xr6c13 bl13 blb13 wl6 vcell 0 bitcell
Xr6c14 bl14 blb14 wl6 vcell 0 bitcell
Xr6c15 bl15 blb15 wl6 vcell 0 bitcell
Xr7c0 bl0 blb0 wl7 vcell 0 bitcell
Xr7c1 bl1 blb1 wl7 vcell 0 bitcell
Xr7c2 bl2 blb2 wl7 vcell 0 bitcell
Xr7c3 bl3 blb3 wl7 vcell 0 bitcell
Xr7c4 bl4 blb4 wl7 vcell 0 bitcell
Xr7c5 bl5 blb5 wl7 vcell 0 bitcell
Xr7c6 bl6 blb6 wl7 vcell 0 bitcell
Xr7c7 bl7 blb7 wl7 vcell 0 bitcell
Xr7c8 bl8 blb8 wl7 vcell 0 bitcell
Xr7c9 bl9 blb9 wl7 vcell 0 bitcell
Xr7c10 bl10 blb10 wl7 vcell 0 bitcell
Xr7c11 bl11 blb11 wl7 vcell 0 bitcell
Xr7c12 bl12 blb12 wl7 vcell 0 bitcell
Xr7c13 bl13 blb13 wl7 vcell 0 bitcell
Xr7c14 bl14 blb14 wl7 vcell 0 bitcell
Xr7c15 bl15 blb15 wl7 vcell 0 bitcell

* checkerboard, so every column holds four ones and four zeros
.ic v(xr0c0.q)={vdd} v(xr0c0.qb)=0
.ic v(xr0c1.q)=0 v(xr0c1.qb)={vdd}
.ic v(xr0c2.q)={vdd} v(xr0c2.qb)=0
.ic v(xr0c3.q)=0 v(xr0c3.qb)={vdd}
.ic v(xr0c4.q)={vdd} v(xr0c4.qb)=0
.ic v(xr0c5.q)=0 v(xr0c5.qb)={vdd}
.ic v(xr0c6.q)={vdd} v(xr0c6.qb)=0
.ic v(xr0c7.q)=0 v(xr0c7.qb)={vdd}
.ic v(xr0c8.q)={vdd} v(xr0c8.qb)=0
.ic v(xr0c9.q)=0 v(xr0c9.qb)={vdd}
.ic v(xr0c10.q)={vdd} v(xr0c10.qb)=0
.ic v(xr0c11.q)=0 v(xr0c11.qb)={vdd}
.ic v(xr0c12.q)={vdd} v(xr0c12.qb)=0
.ic v(xr0c13.q)=0 v(xr0c13.qb)={vdd}
.ic v(xr0c14.q)={vdd} v(xr0c14.qb)=0
.ic v(xr0c15.q)=0 v(xr0c15.qb)={vdd}
.ic v(xr1c0.q)=0 v(xr1c0.qb)={vdd}
.ic v(xr1c1.q)={vdd} v(xr1c1.qb)=0
.ic v(xr1c2.q)=0 v(xr1c2.qb)={vdd}
.ic v(xr1c3.q)={vdd} v(xr1c3.qb)=0
.ic v(xr1c4.q)=0 v(xr1c4.qb)={vdd}
.ic v(xr1c5.q)={vdd} v(xr1c5.qb)=0
.ic v(xr1c6.q)=0 v(xr1c6.qb)={vdd}
.ic v(xr1c7.q)={vdd} v(xr1c7.qb)=0
.ic v(xr1c8.q)=0 v(xr1c8.qb)={vdd}
.ic v(xr1c9.q)={vdd} v(xr1c9.qb)=0
.ic v(xr1c10.q)=0 v(xr1c10.qb)={vdd}
.ic v(xr1c11.q)={vdd} v(xr1c11.qb)=0
.ic v(xr1c12.q)=0 v(xr1c12.qb)={vdd}
.ic v(xr1c13.q)={vdd} v(xr1c13.qb)=0
.ic v(xr1c14.q)=0 v(xr1c14.qb)={vdd}
.ic v(xr1c15.q)={vdd} v(xr1c15.qb)=0
.ic v(xr2c0.q)={vdd} v(xr2c0.qb)=0
.ic v(xr2c1.q)=0 v(xr2c1.qb)={vdd}
.ic v(xr2c2.q)={vdd} v(xr2c2.qb)=0
.ic v(xr2c3.q)=0 v(xr2c3.qb)={vdd}
.ic v(xr2c4.q)={vdd} v(xr2c4.qb)=0
.ic v(xr2c5.q)=0 v(xr2c5.qb)={vdd}
.ic v(xr2c6.q)={vdd} v(xr2c6.qb)=0
.ic v(xr2c7.q)=0 v(xr2c7.qb)={vdd}
.ic v(xr2c8.q)={vdd} v(xr2c8.qb)=0
.ic v(xr2c9.q)=0 v(xr2c9.qb)={vdd}
.ic v(xr2c10.q)={vdd} v(xr2c10.qb)=0
.ic v(xr2c11.q)=0 v(xr2c11.qb)={vdd}
.ic v(xr2c12.q)={vdd} v(xr2c12.qb)=0
.ic v(xr2c13.q)=0 v(xr2c13.qb)={vdd}
.ic v(xr2c14.q)={vdd} v(xr2c14.qb)=0
.ic v(xr2c15.q)=0 v(xr2c15.qb)={vdd}
.ic v(xr3c0.q)=0 v(xr3c0.qb)={vdd}
.ic v(xr3c1.q)={vdd} v(xr3c1.qb)=0
.ic v(xr3c2.q)=0 v(xr3c2.qb)={vdd}
.ic v(xr3c3.q)={vdd} v(xr3c3.qb)=0
.ic v(xr3c4.q)=0 v(xr3c4.qb)={vdd}
.ic v(xr3c5.q)={vdd} v(xr3c5.qb)=0
.ic v(xr3c6.q)=0 v(xr3c6.qb)={vdd}
.ic v(xr3c7.q)={vdd} v(xr3c7.qb)=0
.ic v(xr3c8.q)=0 v(xr3c8.qb)={vdd}
.ic v(xr3c9.q)={vdd} v(xr3c9.qb)=0
.ic v(xr3c10.q)=0 v(xr3c10.qb)={vdd}
.ic v(xr3c11.q)={vdd} v(xr3c11.qb)=0
.ic v(xr3c12.q)=0 v(xr3c12.qb)={vdd}
.ic v(xr3c13.q)={vdd} v(xr3c13.qb)=0
.ic v(xr3c14.q)=0 v(xr3c14.qb)={vdd}
.ic v(xr3c15.q)={vdd} v(xr3c15.qb)=0
.ic v(xr4c0.q)={vdd} v(xr4c0.qb)=0
.ic v(xr4c1.q)=0 v(xr4c1.qb)={vdd}
.ic v(xr4c2.q)={vdd} v(xr4c2.qb)=0
.ic v(xr4c3.q)=0 v(xr4c3.qb)={vdd}
.ic v(xr4c4.q)={vdd} v(xr4c4.qb)=0
.ic v(xr4c5.q)=0 v(xr4c5.qb)={vdd}
.ic v(xr4c6.q)={vdd} v(xr4c6.qb)=0
.ic v(xr4c7.q)=0 v(xr4c7.qb)={vdd}
.ic v(xr4c8.q)={vdd} v(xr4c8.qb)=0
.ic v(xr4c9.q)=0 v(xr4c9.qb)={vdd}
.ic v(xr4c10.q)={vdd} v(xr4c10.qb)=0
.ic v(xr4c11.q)=0 v(xr4c11.qb)={vdd}
.ic v(xr4c12.q)={vdd} v(xr4c12.qb)=0
.ic v(xr4c13.q)=0 v(xr4c13.qb)={vdd}
.ic v(xr4c14.q)={vdd} v(xr4c14.qb)=0
.ic v(xr4c15.q)=0 v(xr4c15.qb)={vdd}
.ic v(xr5c0.q)=0 v(xr5c0.qb)={vdd}
.ic v(xr5c1.q)={vdd} v(xr5c1.qb)=0
.ic v(xr5c2.q)=0 v(xr5c2.qb)={vdd}
.ic v(xr5c3.q)={vdd} v(xr5c3.qb)=0
.ic v(xr5c4.q)=0 v(xr5c4.qb)={vdd}
.ic v(xr5c5.q)={vdd} v(xr5c5.qb)=0
.ic v(xr5c6.q)=0 v(xr5c6.qb)={vdd}
.ic v(xr5c7.q)={vdd} v(xr5c7.qb)=0
.ic v(xr5c8.q)=0 v(xr5c8.qb)={vdd}
.ic v(xr5c9.q)={vdd} v(xr5c9.qb)=0
.ic v(xr5c10.q)=0 v(xr5c10.qb)={vdd}
.ic v(xr5c11.q)={vdd} v(xr5c11.qb)=0
.ic v(xr5c12.q)=0 v(xr5c12.qb)={vdd}
.ic v(xr5c13.q)={vdd} v(xr5c13.qb)=0
.ic v(xr5c14.q)=0 v(xr5c14.qb)={vdd}
.ic v(xr5c15.q)={vdd} v(xr5c15.qb)=0
.ic v(xr6c0.q)={vdd} v(xr6c0.qb)=0
.ic v(xr6c1.q)=0 v(xr6c1.qb)={vdd}
.ic v(xr6c2.q)={vdd} v(xr6c2.qb)=0
.ic v(xr6c3.q)=0 v(xr6c3.qb)={vdd}
.ic v(xr6c4.q)={vdd} v(xr6c4.qb)=0
.ic v(xr6c5.q)=0 v(xr6c5.qb)={vdd}
.ic v(xr6c6.q)={vdd} v(xr6c6.qb)=0
.ic v(xr6c7.q)=0 v(xr6c7.qb)={vdd}
.ic v(xr6c8.q)={vdd} v(xr6c8.qb)=0
.ic v(xr6c9.q)=0 v(xr6c9.qb)={vdd}
.ic v(xr6c10.q)={vdd} v(xr6c10.qb)=0
.ic v(xr6c11.q)=0 v(xr6c11.qb)={vdd}
.ic v(xr6c12.q)={vdd} v(xr6c12.qb)=0
.ic v(xr6c13.q)=0 v(xr6c13.qb)={vdd}
.ic v(xr6c14.q)={vdd} v(xr6c14.qb)=0
.ic v(xr6c15.q)=0 v(xr6c15.qb)={vdd}
.ic v(xr7c0.q)=0 v(xr7c0.qb)={vdd}
.ic v(xr7c1.q)={vdd} v(xr7c1.qb)=0
.ic v(xr7c2.q)=0 v(xr7c2.qb)={vdd}
.ic v(xr7c3.q)={vdd} v(xr7c3.qb)=0
.ic v(xr7c4.q)=0 v(xr7c4.qb)={vdd}
.ic v(xr7c5.q)={vdd} v(xr7c5.qb)=0
.ic v(xr7c6.q)=0 v(xr7c6.qb)={vdd}
.ic v(xr7c7.q)={vdd} v(xr7c7.qb)=0
.ic v(xr7c8.q)=0 v(xr7c8.qb)={vdd}
.ic v(xr7c9.q)={vdd} v(xr7c9.qb)=0
.ic v(xr7c10.q)=0 v(xr7c10.qb)={vdd}
.ic v(xr7c11.q)={vdd} v(xr7c11.qb)=0
.ic v(xr7c12.q)=0 v(xr7c12.qb)={vdd}
.ic v(xr7c13.q)={vdd} v(xr7c13.qb)=0
.ic v(xr7c14.q)=0 v(xr7c14.qb)={vdd}
.ic v(xr7c15.q)={vdd} v(xr7c15.qb)=0

* supply current once the start from .ic has settled
.save i(Vcell) i(Vpre)
.tran 10p 10n
.meas tran i_cell avg i(Vcell) from=4n to=10n
.meas tran i_pre avg i(Vpre) from=4n to=10n
.meas tran i_bit_na param='-(i_cell + i_pre) / 128 * 1e9'
.end
