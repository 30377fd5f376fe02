* small top for the ledger's supply patcher

.subckt sram16x16 CLK WEN D0 Q0 RANGE VDD VSS
XCTRL CLK WEN SAE WLEN WE PCHBU PCHBR VDD VSS ctrl
XFD0 D0 CLKI WD0 VDD VSS inreg
XWL0 P0 R0 WLEN WL0 VDD VSS wldriver
* the replica wordline's second input is tied to VDD
XWLRW WE VDD WLEN RWLW VDD VSS wldriver
CWL0 WL0 VSS 18f
XPU0 BLU0 BLBU0 PCHBU VDD VDD prech
XPRW RBLW RBLWB PCHBR VDD VDD prech
XMIRW RBLW VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XARR WL0 RWLW BLU0 BLBU0 RBLW RBLWB VDD VSS array
XSA0 BLU0 BLBU0 SAE SA0 SAB0 VDD VSS senseamp
XOL0 SA0 SAB0 SAE Q0 VDD VSS outlatch
XWA BLU0 BLBU0 RBLW RBLWB WD0 WE RANGE
+ VDD VSS wa_core
.ends sram16x16
