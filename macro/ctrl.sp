* self-timed cycle controller
.subckt ctrl CLK CEN WENQ HSEL SAE WDONE CLKI PCHBU PCHBL PCHBR WLEN WE RDEN ISOUB ISOLB VDD VSS
* clock buffer: 21 input flops and 150 um of met2
XCP0 ck0b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCN0 ck0b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCP1 CLKI ck0b VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCN1 CLKI ck0b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWCK CLKI VSS 30f
XCP2 ckb CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCN2 ckb CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cycle flop: D = not CEN, cleared by done
XEP cenb CEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XEN cenb CEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1N cenb ckb m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1P cenb CLKI m1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP1 m2 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 m2 rb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1 m2 m1 mx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 mx rb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* master keeper, on while CLK is high
XFP1 fy1 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFP2 m1 ckb fy1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFN1 m1 CLKI fy2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFN2 fy2 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2N m2 CLKI s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2P m2 ckb s1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* cyc = nor(s1, done): done forces both latches to the idle state
XQP1 qy s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XQP2 cyc done qy VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XQN1 cyc s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQN2 cyc done VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* slave keeper, on while CLK is low
XGP1 gy1 cyc VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGP2 s1 CLKI gy1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGN1 s1 ckb gy2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGN2 gy2 cyc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* precharge release
* Precharge returns once both CYC and WE are low. The write drivers turn off a few gates after
* WE, so precharge and the clamped bitline overlap briefly; a bitline left floating instead is
* kicked below ground by the precharge gates' falling edge.
XPP0 py1 cyc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPP2 pc1 WE py1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN0 pc1 cyc VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPN2 pc1 WE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
CWPC1 pc1 VSS 6f

* half select for the precharge lines
XHP hselb HSEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XHN hselb HSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHP2 hseld hselb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XHN2 hseld hselb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Only the accessed half's precharge is released. The other half stays precharged, which also
* holds its bitlines against the boosted segment devices in a write. The exception is the start of
* an upper-half access after a lower-half one: hseld lags HSEL by two stages, so PCHBL lets go
* until it catches up. In a write, wselect's late hselb lets SL rise with WE in that moment, and the
* lower half-bitlines are partly pulled down before their precharge returns.
* PCHBU = nor(pc1, hselb): 16 precharge cells and 100 um of met2
XUPP1 pu1 hselb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XUPP2 PCHBU pc1 pu1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XUPN1 PCHBU pc1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUPN2 PCHBU hselb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWPCU PCHBU VSS 20f
* PCHBL = nor(pc1, hseld)
XLPP1 pl1 hseld VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLPP2 PCHBL pc1 pl1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLPN1 PCHBL pc1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPN2 PCHBL hseld VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWPCL PCHBL VSS 20f
* PCHBR, every cycle: the two replica columns' precharge and 20 um of met2
XRPP PCHBR pc1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRPN PCHBR pc1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
CWPCR PCHBR VSS 4f

* cyc settled against the read/write flop
XDP1 cd1 cyc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN1 cd1 cyc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP2 cycd cd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XDN2 cycd cd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWP wenb WENQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWN wenb WENQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* read enable
XRP1 rdb cycd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRP2 rdb WENQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRN1 rdb cycd rx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRN2 rx WENQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRP3 RDEN rdb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XRN3 RDEN rdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* write enable: the core's input buffer, the precharge gate and 100 um of met2
* WE carries about 130 fF with the drawn core. The 12 um driver brings its edge in 0.17 ns, so the
* write drivers take the bitline low before the wordline rises and the accessed cells do not
* discharge the other half-bitline while they wait for it.
XWP1 web cycd VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XWP2 web wenb VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XWN1 web cycd wx VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XWN2 wx wenb VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XWP3 WE web VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XWN3 WE web VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
CWWE WE VSS 20f

* wordline enable waits for the predecoded address
XLP1 cw1 cycd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLN1 cw1 cycd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP2 cw2 cw1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLN2 cw2 cw1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP3 cw3 cw2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLN3 cw3 cw2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP4 cycw cw3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLN4 cycw cw3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* stop = sae or wdone
XSP1 sy SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSP2 go WDONE sy VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSN1 go SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN2 go WDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP5 wlenb cycw VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XLP6 wlenb go VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XLN5 wlenb cycw lx VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XLN6 lx go VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* 17 wordline gates and 120 um of met2
XLP7 WLEN wlenb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN7 WLEN wlenb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWWL WLEN VSS 24f

* isolation of the selected half, read cycles only, off once SAE fires
XAP saeb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAN saeb SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUP1 iu1 RDEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XUP2 iu1 HSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XUP3 iu1 saeb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XUN1 iu1 RDEN uy1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XUN2 uy1 HSEL uy2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XUN3 uy2 saeb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XUP4 iu2 iu1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XUN4 iu2 iu1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XUP5 ISOUB iu2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUN5 ISOUB iu2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWIU ISOUB VSS 20f
XKP1 il1 RDEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XKP2 il1 hselb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XKP3 il1 saeb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XKN1 il1 RDEN ky1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XKN2 ky1 hselb ky2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XKN3 ky2 saeb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XKP4 il2 il1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XKN4 il2 il1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XKP5 ISOLB il2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKN5 ISOLB il2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWIL ISOLB VSS 20f

* end of cycle: SAE or WDONE, each after a long-channel delay for the output latch or the wordline fall
XSD1P sd1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD1N sd1 SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD2P sd2 sd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD2N sd2 sd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD3P sd3 sd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD3N sd3 sd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD4P sdel sd3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD4N sdel sd3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD1P wd1 WDONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD1N wd1 WDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD2P wd2 wd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD2N wd2 wd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD3P wd3 wd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD3N wd3 wd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD4P wdel wd3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD4N wdel wd3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* rb = not(sdel or (wdel and WE)), done = not rb
* A write's done lets go as soon as WE falls, not after WDONE's fall has run down the delay line;
* the wordline is already low by then.
XOP1 oy sdel VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XOP2 rb wdel oy VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* the reset pull-up, as wide as the wdel device beside it
XOP4 rb WE oy VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XON1 rb sdel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XON2 rb wdel ox VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* four times the wdel device, so the series pair asserts done nearly as fast as wdel alone did
XON4 ox WE VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XOP3 done rb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XON3 done rb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends ctrl
