* Write-assist core with real half-bitline loads, one boosted write into row 8
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include macro/bitcell.sp
.include macro/rcell.sp

Vsupply vdd 0 {vdd}

.subckt weakcell BL BLB WL VDD VSS
XPGt BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XPDt q qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XPUt q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.15 l=0.20 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XPGc BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.55 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XPDc qb q VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XPUc qb q VDD VDD sky130_fd_pr__pfet_01v8 w=1.15 l=0.20 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
.ends weakcell

* inputs through kit buffers, 100 ps edges
Vpchb pchb_src 0 PWL(0 0 1.00n 0 1.10n {vdd} 5.80n {vdd} 5.90n 0)
Vwe we_src 0 PWL(0 0 1.00n 0 1.10n {vdd} 5.50n {vdd} 5.60n 0)
Vwl wl_src 0 PWL(0 0 1.40n 0 1.50n {vdd} 5.00n {vdd} 5.10n 0)
Vhsel hsel_src 0 {vdd}
Vrange range_src 0 {lowrange*vdd}
Xbpchb pchb_src 0 0 vdd vdd pchb sky130_fd_sc_hd__buf_2
* WE through a 4x buffer, as strong as the controller's WE driver
Xbwe we_src 0 0 vdd vdd we sky130_fd_sc_hd__buf_4
Xbhsel hsel_src 0 0 vdd vdd hsel sky130_fd_sc_hd__buf_2
Xbrange range_src 0 0 vdd vdd range sky130_fd_sc_hd__buf_2
Vone one 0 {vdd}
Xbwd0 0 0 0 vdd vdd wd0 sky130_fd_sc_hd__buf_2
Xbwd1 0 0 0 vdd vdd wd1 sky130_fd_sc_hd__buf_2
Xbwd2 one 0 0 vdd vdd wd2 sky130_fd_sc_hd__buf_2
Xbwd3 one 0 0 vdd vdd wd3 sky130_fd_sc_hd__buf_2
Xbwd4 0 0 0 vdd vdd wd4 sky130_fd_sc_hd__buf_2
Xbwd5 0 0 0 vdd vdd wd5 sky130_fd_sc_hd__buf_2
Xbwd6 one 0 0 vdd vdd wd6 sky130_fd_sc_hd__buf_2
Xbwd7 one 0 0 vdd vdd wd7 sky130_fd_sc_hd__buf_2
Xbwd8 0 0 0 vdd vdd wd8 sky130_fd_sc_hd__buf_2
Xbwd9 0 0 0 vdd vdd wd9 sky130_fd_sc_hd__buf_2
Xbwd10 one 0 0 vdd vdd wd10 sky130_fd_sc_hd__buf_2
Xbwd11 one 0 0 vdd vdd wd11 sky130_fd_sc_hd__buf_2
Xbwd12 0 0 0 vdd vdd wd12 sky130_fd_sc_hd__buf_2
Xbwd13 0 0 0 vdd vdd wd13 sky130_fd_sc_hd__buf_2
Xbwd14 one 0 0 vdd vdd wd14 sky130_fd_sc_hd__buf_2
Xbwd15 one 0 0 vdd vdd wd15 sky130_fd_sc_hd__buf_2

* wordline of row 8 and the replica wordline: 17 cells, 90 um of met1
* It falls a few gates after WDONE, as the controller and the wordline driver make it.
Xiwl wl_src 0 0 vdd vdd wl_srcb sky130_fd_sc_hd__inv_1
Xgwl wl_srcb wdone 0 0 vdd vdd wl_go sky130_fd_sc_hd__nor2_1
Xbwl wl_go 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2
Cwl wl 0 18f

* array columns: 0 and 1 with all 16 cells, the others with the accessed cell and lumped pass gates
* column 0
xc0u0 blu0 blbu0 wl vdd 0 bitcell
xc0u1 blu0 blbu0 0 vdd 0 bitcell
xc0u2 blu0 blbu0 0 vdd 0 bitcell
xc0u3 blu0 blbu0 0 vdd 0 bitcell
xc0u4 blu0 blbu0 0 vdd 0 bitcell
xc0u5 blu0 blbu0 0 vdd 0 bitcell
xc0u6 blu0 blbu0 0 vdd 0 bitcell
xc0u7 blu0 blbu0 0 vdd 0 bitcell
xpre0u blu0 blbu0 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt0u blu0 0 4f
Cwc0u blbu0 0 4f
xc0l0 bll0 blbl0 0 vdd 0 bitcell
xc0l1 bll0 blbl0 0 vdd 0 bitcell
xc0l2 bll0 blbl0 0 vdd 0 bitcell
xc0l3 bll0 blbl0 0 vdd 0 bitcell
xc0l4 bll0 blbl0 0 vdd 0 bitcell
xc0l5 bll0 blbl0 0 vdd 0 bitcell
xc0l6 bll0 blbl0 0 vdd 0 bitcell
xc0l7 bll0 blbl0 0 vdd 0 bitcell
xpre0l bll0 blbl0 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt0l bll0 0 4f
Cwc0l blbl0 0 4f
* sense amplifier, both halves isolated in a write
xsa0 blu0 blbu0 bll0 blbl0 vdd vdd 0 sa0 sab0 vdd 0 senseamp

* column 1
xc1u0 blu1 blbu1 wl vdd 0 bitcell
xc1u1 blu1 blbu1 0 vdd 0 bitcell
xc1u2 blu1 blbu1 0 vdd 0 bitcell
xc1u3 blu1 blbu1 0 vdd 0 bitcell
xc1u4 blu1 blbu1 0 vdd 0 bitcell
xc1u5 blu1 blbu1 0 vdd 0 bitcell
xc1u6 blu1 blbu1 0 vdd 0 bitcell
xc1u7 blu1 blbu1 0 vdd 0 bitcell
xpre1u blu1 blbu1 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt1u blu1 0 4f
Cwc1u blbu1 0 4f
xc1l0 bll1 blbl1 0 vdd 0 bitcell
xc1l1 bll1 blbl1 0 vdd 0 bitcell
xc1l2 bll1 blbl1 0 vdd 0 bitcell
xc1l3 bll1 blbl1 0 vdd 0 bitcell
xc1l4 bll1 blbl1 0 vdd 0 bitcell
xc1l5 bll1 blbl1 0 vdd 0 bitcell
xc1l6 bll1 blbl1 0 vdd 0 bitcell
xc1l7 bll1 blbl1 0 vdd 0 bitcell
xpre1l bll1 blbl1 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt1l bll1 0 4f
Cwc1l blbl1 0 4f
* sense amplifier, both halves isolated in a write
xsa1 blu1 blbu1 bll1 blbl1 vdd vdd 0 sa1 sab1 vdd 0 senseamp

* column 2
* accessed cell weakened: long pass gates and wide pull-ups, so it writes only with the assist
xc2u0 blu2 blbu2 wl vdd 0 weakcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj2ut blu2 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj2uc blbu2 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre2u blu2 blbu2 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt2u blu2 0 4f
Cwc2u blbu2 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj2lt bll2 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj2lc blbl2 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre2l bll2 blbl2 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt2l bll2 0 4f
Cwc2l blbl2 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu2 blu2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu2 blbu2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll2 bll2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl2 blbl2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 3
xc3u0 blu3 blbu3 wl vdd 0 bitcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj3ut blu3 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj3uc blbu3 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre3u blu3 blbu3 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt3u blu3 0 4f
Cwc3u blbu3 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj3lt bll3 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj3lc blbl3 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre3l bll3 blbl3 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt3l bll3 0 4f
Cwc3l blbl3 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu3 blu3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu3 blbu3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll3 bll3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl3 blbl3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 4
xc4u0 blu4 blbu4 wl vdd 0 bitcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj4ut blu4 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj4uc blbu4 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre4u blu4 blbu4 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt4u blu4 0 4f
Cwc4u blbu4 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj4lt bll4 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj4lc blbl4 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre4l bll4 blbl4 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt4l bll4 0 4f
Cwc4l blbl4 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu4 blu4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu4 blbu4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll4 bll4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl4 blbl4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 5
xc5u0 blu5 blbu5 wl vdd 0 bitcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj5ut blu5 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj5uc blbu5 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre5u blu5 blbu5 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt5u blu5 0 4f
Cwc5u blbu5 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj5lt bll5 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj5lc blbl5 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre5l bll5 blbl5 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt5l bll5 0 4f
Cwc5l blbl5 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu5 blu5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu5 blbu5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll5 bll5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl5 blbl5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 6
xc6u0 blu6 blbu6 wl vdd 0 bitcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj6ut blu6 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj6uc blbu6 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre6u blu6 blbu6 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt6u blu6 0 4f
Cwc6u blbu6 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj6lt bll6 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj6lc blbl6 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre6l bll6 blbl6 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt6l bll6 0 4f
Cwc6l blbl6 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu6 blu6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu6 blbu6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll6 bll6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl6 blbl6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 7
xc7u0 blu7 blbu7 wl vdd 0 bitcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj7ut blu7 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj7uc blbu7 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre7u blu7 blbu7 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt7u blu7 0 4f
Cwc7u blbu7 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj7lt bll7 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj7lc blbl7 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre7l bll7 blbl7 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt7l bll7 0 4f
Cwc7l blbl7 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu7 blu7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu7 blbu7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll7 bll7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl7 blbl7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 8
xc8u0 blu8 blbu8 wl vdd 0 bitcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj8ut blu8 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj8uc blbu8 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre8u blu8 blbu8 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt8u blu8 0 4f
Cwc8u blbu8 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj8lt bll8 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj8lc blbl8 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre8l bll8 blbl8 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt8l bll8 0 4f
Cwc8l blbl8 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu8 blu8 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu8 blbu8 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll8 bll8 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl8 blbl8 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 9
xc9u0 blu9 blbu9 wl vdd 0 bitcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj9ut blu9 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj9uc blbu9 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre9u blu9 blbu9 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt9u blu9 0 4f
Cwc9u blbu9 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj9lt bll9 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj9lc blbl9 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre9l bll9 blbl9 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt9l bll9 0 4f
Cwc9l blbl9 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu9 blu9 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu9 blbu9 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll9 bll9 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl9 blbl9 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 10
xc10u0 blu10 blbu10 wl vdd 0 bitcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj10ut blu10 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj10uc blbu10 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre10u blu10 blbu10 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt10u blu10 0 4f
Cwc10u blbu10 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj10lt bll10 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj10lc blbl10 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre10l bll10 blbl10 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt10l bll10 0 4f
Cwc10l blbl10 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu10 blu10 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu10 blbu10 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll10 bll10 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl10 blbl10 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 11
xc11u0 blu11 blbu11 wl vdd 0 bitcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj11ut blu11 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj11uc blbu11 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre11u blu11 blbu11 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt11u blu11 0 4f
Cwc11u blbu11 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj11lt bll11 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj11lc blbl11 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre11l bll11 blbl11 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt11l bll11 0 4f
Cwc11l blbl11 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu11 blu11 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu11 blbu11 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll11 bll11 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl11 blbl11 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 12
xc12u0 blu12 blbu12 wl vdd 0 bitcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj12ut blu12 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj12uc blbu12 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre12u blu12 blbu12 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt12u blu12 0 4f
Cwc12u blbu12 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj12lt bll12 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj12lc blbl12 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre12l bll12 blbl12 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt12l bll12 0 4f
Cwc12l blbl12 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu12 blu12 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu12 blbu12 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll12 bll12 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl12 blbl12 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 13
xc13u0 blu13 blbu13 wl vdd 0 bitcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj13ut blu13 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj13uc blbu13 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre13u blu13 blbu13 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt13u blu13 0 4f
Cwc13u blbu13 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj13lt bll13 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj13lc blbl13 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre13l bll13 blbl13 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt13l bll13 0 4f
Cwc13l blbl13 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu13 blu13 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu13 blbu13 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll13 bll13 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl13 blbl13 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 14
xc14u0 blu14 blbu14 wl vdd 0 bitcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj14ut blu14 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj14uc blbu14 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre14u blu14 blbu14 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt14u blu14 0 4f
Cwc14u blbu14 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj14lt bll14 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj14lc blbl14 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre14l bll14 blbl14 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt14l bll14 0 4f
Cwc14l blbl14 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu14 blu14 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu14 blbu14 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll14 bll14 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl14 blbl14 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 15
xc15u0 blu15 blbu15 wl vdd 0 bitcell
* the other 7 cells' pass gates, off, with the stored 1 on their far side
XMj15ut blu15 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
XMj15uc blbu15 0 vdd 0 sky130_fd_pr__nfet_01v8 w=3.85 l=0.25 ad=1.12 as=1.12 pd=11.76 ps=11.76
xpre15u blu15 blbu15 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt15u blu15 0 4f
Cwc15u blbu15 0 4f
* the other 8 cells' pass gates, off, with the stored 1 on their far side
XMj15lt bll15 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
XMj15lc blbl15 0 vdd 0 sky130_fd_pr__nfet_01v8 w=4.4 l=0.25 ad=1.28 as=1.28 pd=13.44 ps=13.44
xpre15l bll15 blbl15 pchb vdd vdd prech
* 20 um of met1 on each half-bitline
Cwt15l bll15 0 4f
Cwc15l blbl15 0 4f
* sense-amplifier isolation devices, off in a write
XMiblu15 blu15 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbu15 blbu15 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMibll15 bll15 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMiblbl15 blbl15 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost-replica column: seven cells and the edge cell, whose held-high qb side is on RBLW
xrw0 rblwb rblw 0 vdd 0 bitcell
xrw1 rblwb rblw 0 vdd 0 bitcell
xrw2 rblwb rblw 0 vdd 0 bitcell
xrw3 rblwb rblw 0 vdd 0 bitcell
xrw4 rblwb rblw 0 vdd 0 bitcell
xrw5 rblwb rblw 0 vdd 0 bitcell
xrw6 rblwb rblw 0 vdd 0 bitcell
xredge rblwb rblw wl vdd 0 rcell
xprer rblw rblwb pchb vdd vdd prech
* sense-amplifier isolation drains, as on every data half-bitline
XMirblw rblw vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMirblwb rblwb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 um of met1 on each half-bitline
Cwtr rblw 0 4f
Cwcr rblwb 0 4f

xcore
+ blu0 blbu0 bll0 blbl0 blu1 blbu1 bll1 blbl1 blu2 blbu2 bll2 blbl2
+ blu3 blbu3 bll3 blbl3 blu4 blbu4 bll4 blbl4 blu5 blbu5 bll5 blbl5
+ blu6 blbu6 bll6 blbl6 blu7 blbu7 bll7 blbl7 blu8 blbu8 bll8 blbl8
+ blu9 blbu9 bll9 blbl9 blu10 blbu10 bll10 blbl10 blu11 blbu11 bll11 blbl11
+ blu12 blbu12 bll12 blbl12 blu13 blbu13 bll13 blbl13 blu14 blbu14 bll14 blbl14
+ blu15 blbu15 bll15 blbl15 rblw rblwb wd0 wd1 wd2 wd3 wd4 wd5
+ wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 hsel we
+ range wdone vdd 0
+ wa_core
* WDONE into the controller: one gate and 20 um of wire
Xbdone wdone 0 0 vdd vdd wdone_out sky130_fd_sc_hd__buf_2

* cell states
.ic v(xc0u0.q)={vdd} v(xc0u0.qb)=0
.ic v(xc0u1.q)=0 v(xc0u1.qb)={vdd}
.ic v(xc0u2.q)={vdd} v(xc0u2.qb)=0
.ic v(xc0u3.q)=0 v(xc0u3.qb)={vdd}
.ic v(xc0u4.q)={vdd} v(xc0u4.qb)=0
.ic v(xc0u5.q)=0 v(xc0u5.qb)={vdd}
.ic v(xc0u6.q)={vdd} v(xc0u6.qb)=0
.ic v(xc0u7.q)=0 v(xc0u7.qb)={vdd}
.ic v(xc0l0.q)=0 v(xc0l0.qb)={vdd}
.ic v(xc0l1.q)={vdd} v(xc0l1.qb)=0
.ic v(xc0l2.q)=0 v(xc0l2.qb)={vdd}
.ic v(xc0l3.q)={vdd} v(xc0l3.qb)=0
.ic v(xc0l4.q)=0 v(xc0l4.qb)={vdd}
.ic v(xc0l5.q)={vdd} v(xc0l5.qb)=0
.ic v(xc0l6.q)=0 v(xc0l6.qb)={vdd}
.ic v(xc0l7.q)={vdd} v(xc0l7.qb)=0
.ic v(sa0)={vdd} v(sab0)={vdd}
.ic v(xc1u0.q)=0 v(xc1u0.qb)={vdd}
.ic v(xc1u1.q)=0 v(xc1u1.qb)={vdd}
.ic v(xc1u2.q)={vdd} v(xc1u2.qb)=0
.ic v(xc1u3.q)=0 v(xc1u3.qb)={vdd}
.ic v(xc1u4.q)={vdd} v(xc1u4.qb)=0
.ic v(xc1u5.q)=0 v(xc1u5.qb)={vdd}
.ic v(xc1u6.q)={vdd} v(xc1u6.qb)=0
.ic v(xc1u7.q)=0 v(xc1u7.qb)={vdd}
.ic v(xc1l0.q)=0 v(xc1l0.qb)={vdd}
.ic v(xc1l1.q)={vdd} v(xc1l1.qb)=0
.ic v(xc1l2.q)=0 v(xc1l2.qb)={vdd}
.ic v(xc1l3.q)={vdd} v(xc1l3.qb)=0
.ic v(xc1l4.q)=0 v(xc1l4.qb)={vdd}
.ic v(xc1l5.q)={vdd} v(xc1l5.qb)=0
.ic v(xc1l6.q)=0 v(xc1l6.qb)={vdd}
.ic v(xc1l7.q)={vdd} v(xc1l7.qb)=0
.ic v(sa1)={vdd} v(sab1)={vdd}
.ic v(xc2u0.q)=0 v(xc2u0.qb)={vdd}
.ic v(xc3u0.q)={vdd} v(xc3u0.qb)=0
.ic v(xc4u0.q)={vdd} v(xc4u0.qb)=0
.ic v(xc5u0.q)=0 v(xc5u0.qb)={vdd}
.ic v(xc6u0.q)=0 v(xc6u0.qb)={vdd}
.ic v(xc7u0.q)={vdd} v(xc7u0.qb)=0
.ic v(xc8u0.q)={vdd} v(xc8u0.qb)=0
.ic v(xc9u0.q)=0 v(xc9u0.qb)={vdd}
.ic v(xc10u0.q)=0 v(xc10u0.qb)={vdd}
.ic v(xc11u0.q)={vdd} v(xc11u0.qb)=0
.ic v(xc12u0.q)={vdd} v(xc12u0.qb)=0
.ic v(xc13u0.q)=0 v(xc13u0.qb)={vdd}
.ic v(xc14u0.q)=0 v(xc14u0.qb)={vdd}
.ic v(xc15u0.q)={vdd} v(xc15u0.qb)=0
.ic v(xrw0.q)=0 v(xrw0.qb)={vdd}
.ic v(xrw1.q)={vdd} v(xrw1.qb)=0
.ic v(xrw2.q)=0 v(xrw2.qb)={vdd}
.ic v(xrw3.q)={vdd} v(xrw3.qb)=0
.ic v(xrw4.q)=0 v(xrw4.qb)={vdd}
.ic v(xrw5.q)={vdd} v(xrw5.qb)=0
.ic v(xrw6.q)=0 v(xrw6.qb)={vdd}
.ic v(xredge.qb)={vdd} v(xredge.q)=0

.save v(blu0) v(blu1) v(blbu2) v(blbu3) v(blu4) v(blu5) v(blbu6) v(blbu7) v(blu8) v(blu9) v(blbu10) v(blbu11) v(blu12) v(blu13) v(blbu14) v(blbu15) v(vdd) v(rblw) v(wl) v(we) v(wdone) v(xcore.xfire.det) v(xcore.fire) v(xcore.xrelease.rel) v(xcore.wbias) v(xcore.xslice0.nb) v(xcore.xslice2.nb) v(xcore.ndg0) v(xcore.ndg15) v(xcore.ndr) v(xcore.plate) v(xcore.platel) v(xcore.ws0) v(xc0u0.q) v(xc0u0.qb) v(xc2u0.q) v(xc2u0.qb)
.tran 10p 7.3n

.control
set wr_singlescale
set wr_vecnames
run
let half = 0.5 * v(vdd)[0]
meas tran t_we when v(we)=$&half rise=1
meas tran t_wl when v(wl)=$&half rise=1
meas tran t_wlf when v(wl)=$&half fall=1
meas tran t_done when v(wdone)=$&half rise=1
meas tran t_plate when v(xcore.plate)=$&half fall=1
* In the nominal range at high VDD the clamp can return before Nd is ever released.
let t_release = 0
meas tran t_release when v(xcore.ws0)=$&half rise=1
let edge = 0.9 * v(vdd)[0]
meas tran t_edge when v(xcore.plate)=$&edge fall=1
meas tran bl0_at_edge find v(blu0) at=$&t_edge
meas tran bl2_at_edge find v(blbu2) at=$&t_edge
meas tran nb0_at_edge find v(xcore.xslice0.nb) at=$&t_edge
meas tran replica_at_edge find v(rblw) at=$&t_edge
* Nd's lead over the low-range plate: the last data slice's Nd gate through 0.3 V to PLATEL at half swing
let t_platel = 0
meas tran t_platel when v(xcore.platel)=$&half fall=1
let low = 0.1 * v(vdd)[0]
meas tran t_bl0_low when v(blu0)=$&low fall=1
meas tran nb0_peak max v(xcore.xslice0.nb) from=$&t_we to=$&t_bl0_low
meas tran t_flip0 when v(xc0u0.q)=v(xc0u0.qb) cross=1
* The weak cell needs the full boost, so it may not flip in the nominal range.
let t_flip2 = 0
meas tran t_flip2 when v(xc2u0.q)=v(xc2u0.qb) cross=1
meas tran bl2_min min v(blbu2) from=$&t_we to=5.6n
let bl2_half = 0.5 * bl2_min
* A column that is never boosted has no width.
let t_bl2_in = 0
let t_bl2_out = 0
meas tran t_bl2_in when v(blbu2)=$&bl2_half fall=1
meas tran t_bl2_out when v(blbu2)=$&bl2_half rise=1
meas tran wbias_idle find v(xcore.wbias) at=$&t_we
meas tran wbias_max max v(xcore.wbias) from=$&t_we to=5.6n
meas tran wbias_min min v(xcore.wbias) from=$&t_we to=5.6n
let t_wdone_ns = (t_done - t_we) * 1e9
let plate_lag_ns = (t_plate - t_bl0_low) * 1e9
let bl0_edge_mv = bl0_at_edge * 1000
let weak_edge_mv = bl2_at_edge * 1000
let nb0_edge_mv = nb0_at_edge * 1000
let replica_edge_mv = replica_at_edge * 1000
let nb_discharge_mv = nb0_peak * 1000
let t_flip0_ns = (t_flip0 - t_wl) * 1e9
let wbias_mv = wbias_idle * 1000
let wbias_swing_mv = (wbias_max - wbias_min) * 1000
echo "t_wdone_ns = $&t_wdone_ns"
echo "plate_lag_ns = $&plate_lag_ns"
if t_release > 0
  let release_lag_ns = (t_release - t_plate) * 1e9
  echo "release_lag_ns = $&release_lag_ns"
end
echo "bl0_edge_mv = $&bl0_edge_mv"
echo "weak_edge_mv = $&weak_edge_mv"
echo "nb0_edge_mv = $&nb0_edge_mv"
echo "replica_edge_mv = $&replica_edge_mv"
echo "nb_discharge_mv = $&nb_discharge_mv"
echo "t_flip0_ns = $&t_flip0_ns"
if t_platel > 0
  meas tran t_ndg15 when v(xcore.ndg15)=0.3 fall=1
  let plate_lead_ns = (t_platel - t_ndg15) * 1e9
  echo "plate_lead_ns = $&plate_lead_ns"
end
if t_flip2 > 0
  meas tran bl2_after max v(blbu2) from=$&t_flip2 to=$&t_wlf
  let t_flip2_ns = (t_flip2 - t_wl) * 1e9
  let weak_left_pct = 100 * (t_wlf - t_flip2) / (t_wlf - t_wl)
  let weak_after_mv = bl2_after * 1000
  echo "t_flip2_ns = $&t_flip2_ns"
  echo "weak_left_pct = $&weak_left_pct"
  echo "weak_after_mv = $&weak_after_mv"
end
if t_bl2_in > 0
  if t_bl2_out > t_bl2_in
    let weak_width_ns = (t_bl2_out - t_bl2_in) * 1e9
    echo "weak_width_ns = $&weak_width_ns"
  end
end
echo "wbias_mv = $&wbias_mv"
echo "wbias_swing_mv = $&wbias_swing_mv"
wrdata written.txt v(blu0) v(blu1) v(blbu3) v(blu4) v(blu5) v(blbu6) v(blbu7) v(blu8) v(blu9) v(blbu10) v(blbu11) v(blu12) v(blu13) v(blbu14) v(blbu15)
wrdata weak.txt v(blbu2)
wrdata replica.txt v(rblw)
wrdata debug.txt v(wl) v(we) v(wdone) v(xcore.xslice0.nb) v(xcore.xslice2.nb) v(xcore.ndg0) v(xcore.ndr) v(xcore.ndg15) v(xcore.plate) v(xcore.platel) v(xcore.ws0) v(xc2u0.q) v(xc2u0.qb) v(blu0) v(blbu2) v(rblw) v(xcore.xrelease.rel) v(xcore.wbias) v(xcore.fire)
.endc
.end
