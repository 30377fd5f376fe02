* llaves-sram 16 x 16 macro

.subckt sram16x16 CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RANGE VDD VSS
XCTRL CLK CEN WENQ HSEL SAE WDONE CLKI PCHBU PCHBL PCHBR WLEN WE RDEN ISOUB ISOLB VDD VSS ctrl

* input flops; A3 is the half select
XFA0 A0 CLKI A0Q VDD VSS inreg
XFA1 A1 CLKI A1Q VDD VSS inreg
XFA2 A2 CLKI A2Q VDD VSS inreg
XFA3 A3 CLKI HSEL VDD VSS inreg
XFW WEN CLKI WENQ VDD VSS inreg
XFD0 D0 CLKI WD0 VDD VSS inreg
XFD1 D1 CLKI WD1 VDD VSS inreg
XFD2 D2 CLKI WD2 VDD VSS inreg
XFD3 D3 CLKI WD3 VDD VSS inreg
XFD4 D4 CLKI WD4 VDD VSS inreg
XFD5 D5 CLKI WD5 VDD VSS inreg
XFD6 D6 CLKI WD6 VDD VSS inreg
XFD7 D7 CLKI WD7 VDD VSS inreg
XFD8 D8 CLKI WD8 VDD VSS inreg
XFD9 D9 CLKI WD9 VDD VSS inreg
XFD10 D10 CLKI WD10 VDD VSS inreg
XFD11 D11 CLKI WD11 VDD VSS inreg
XFD12 D12 CLKI WD12 VDD VSS inreg
XFD13 D13 CLKI WD13 VDD VSS inreg
XFD14 D14 CLKI WD14 VDD VSS inreg
XFD15 D15 CLKI WD15 VDD VSS inreg

* decode and wordlines
XDEC A0Q A1Q A2Q HSEL P0 P1 P2 P3 R0 R1 R2 R3 VDD VSS decoder
XWL0 P0 R0 WLEN WL0 VDD VSS wldriver
XWL1 P1 R0 WLEN WL1 VDD VSS wldriver
XWL2 P2 R0 WLEN WL2 VDD VSS wldriver
XWL3 P3 R0 WLEN WL3 VDD VSS wldriver
XWL4 P0 R1 WLEN WL4 VDD VSS wldriver
XWL5 P1 R1 WLEN WL5 VDD VSS wldriver
XWL6 P2 R1 WLEN WL6 VDD VSS wldriver
XWL7 P3 R1 WLEN WL7 VDD VSS wldriver
XWL8 P0 R2 WLEN WL8 VDD VSS wldriver
XWL9 P1 R2 WLEN WL9 VDD VSS wldriver
XWL10 P2 R2 WLEN WL10 VDD VSS wldriver
XWL11 P3 R2 WLEN WL11 VDD VSS wldriver
XWL12 P0 R3 WLEN WL12 VDD VSS wldriver
XWL13 P1 R3 WLEN WL13 VDD VSS wldriver
XWL14 P2 R3 WLEN WL14 VDD VSS wldriver
XWL15 P3 R3 WLEN WL15 VDD VSS wldriver
* Each replica wordline fires only in the cycles that use its column, so a write does not
* discharge the read replica, nor a read the boost replica.
XWLRR RDEN VDD WLEN RWLR VDD VSS wldriver
XWLRW WE VDD WLEN RWLW VDD VSS wldriver
* 90 um of met1 on each wordline
CWL0 WL0 VSS 18f
CWL1 WL1 VSS 18f
CWL2 WL2 VSS 18f
CWL3 WL3 VSS 18f
CWL4 WL4 VSS 18f
CWL5 WL5 VSS 18f
CWL6 WL6 VSS 18f
CWL7 WL7 VSS 18f
CWL8 WL8 VSS 18f
CWL9 WL9 VSS 18f
CWL10 WL10 VSS 18f
CWL11 WL11 VSS 18f
CWL12 WL12 VSS 18f
CWL13 WL13 VSS 18f
CWL14 WL14 VSS 18f
CWL15 WL15 VSS 18f
* the replica wordlines are as long as a data wordline
CWLRR RWLR VSS 18f
CWLRW RWLW VSS 18f

XARR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWLR RWLW BLU0 BLBU0 BLL0 BLBL0 BLU1 BLBU1 BLL1 BLBL1 BLU2 BLBU2 BLL2 BLBL2 BLU3 BLBU3 BLL3 BLBL3 BLU4 BLBU4 BLL4 BLBL4 BLU5 BLBU5 BLL5 BLBL5 BLU6 BLBU6 BLL6 BLBL6 BLU7 BLBU7 BLL7 BLBL7 BLU8 BLBU8 BLL8 BLBL8 BLU9 BLBU9 BLL9 BLBL9 BLU10 BLBU10 BLL10 BLBL10 BLU11 BLBU11 BLL11 BLBL11 BLU12 BLBU12 BLL12 BLBL12 BLU13 BLBU13 BLL13 BLBL13 BLU14 BLBU14 BLL14 BLBL14 BLU15 BLBU15 BLL15 BLBL15 RBLR RBLRB RBLW RBLWB VDD VSS array
* 20 um of met1 on each half-bitline
CWBLU0 BLU0 VSS 4f
CWBLBU0 BLBU0 VSS 4f
CWBLL0 BLL0 VSS 4f
CWBLBL0 BLBL0 VSS 4f
CWBLU1 BLU1 VSS 4f
CWBLBU1 BLBU1 VSS 4f
CWBLL1 BLL1 VSS 4f
CWBLBL1 BLBL1 VSS 4f
CWBLU2 BLU2 VSS 4f
CWBLBU2 BLBU2 VSS 4f
CWBLL2 BLL2 VSS 4f
CWBLBL2 BLBL2 VSS 4f
CWBLU3 BLU3 VSS 4f
CWBLBU3 BLBU3 VSS 4f
CWBLL3 BLL3 VSS 4f
CWBLBL3 BLBL3 VSS 4f
CWBLU4 BLU4 VSS 4f
CWBLBU4 BLBU4 VSS 4f
CWBLL4 BLL4 VSS 4f
CWBLBL4 BLBL4 VSS 4f
CWBLU5 BLU5 VSS 4f
CWBLBU5 BLBU5 VSS 4f
CWBLL5 BLL5 VSS 4f
CWBLBL5 BLBL5 VSS 4f
CWBLU6 BLU6 VSS 4f
CWBLBU6 BLBU6 VSS 4f
CWBLL6 BLL6 VSS 4f
CWBLBL6 BLBL6 VSS 4f
CWBLU7 BLU7 VSS 4f
CWBLBU7 BLBU7 VSS 4f
CWBLL7 BLL7 VSS 4f
CWBLBL7 BLBL7 VSS 4f
CWBLU8 BLU8 VSS 4f
CWBLBU8 BLBU8 VSS 4f
CWBLL8 BLL8 VSS 4f
CWBLBL8 BLBL8 VSS 4f
CWBLU9 BLU9 VSS 4f
CWBLBU9 BLBU9 VSS 4f
CWBLL9 BLL9 VSS 4f
CWBLBL9 BLBL9 VSS 4f
CWBLU10 BLU10 VSS 4f
CWBLBU10 BLBU10 VSS 4f
CWBLL10 BLL10 VSS 4f
CWBLBL10 BLBL10 VSS 4f
CWBLU11 BLU11 VSS 4f
CWBLBU11 BLBU11 VSS 4f
CWBLL11 BLL11 VSS 4f
CWBLBL11 BLBL11 VSS 4f
CWBLU12 BLU12 VSS 4f
CWBLBU12 BLBU12 VSS 4f
CWBLL12 BLL12 VSS 4f
CWBLBL12 BLBL12 VSS 4f
CWBLU13 BLU13 VSS 4f
CWBLBU13 BLBU13 VSS 4f
CWBLL13 BLL13 VSS 4f
CWBLBL13 BLBL13 VSS 4f
CWBLU14 BLU14 VSS 4f
CWBLBU14 BLBU14 VSS 4f
CWBLL14 BLL14 VSS 4f
CWBLBL14 BLBL14 VSS 4f
CWBLU15 BLU15 VSS 4f
CWBLBU15 BLBU15 VSS 4f
CWBLL15 BLL15 VSS 4f
CWBLBL15 BLBL15 VSS 4f
CWRBLR RBLR VSS 4f
CWRBLRB RBLRB VSS 4f
CWRBLW RBLW VSS 4f
CWRBLWB RBLWB VSS 4f

* precharge source VPRE is VDD for now
XPU0 BLU0 BLBU0 PCHBU VDD VDD prech
XPL0 BLL0 BLBL0 PCHBL VDD VDD prech
XPU1 BLU1 BLBU1 PCHBU VDD VDD prech
XPL1 BLL1 BLBL1 PCHBL VDD VDD prech
XPU2 BLU2 BLBU2 PCHBU VDD VDD prech
XPL2 BLL2 BLBL2 PCHBL VDD VDD prech
XPU3 BLU3 BLBU3 PCHBU VDD VDD prech
XPL3 BLL3 BLBL3 PCHBL VDD VDD prech
XPU4 BLU4 BLBU4 PCHBU VDD VDD prech
XPL4 BLL4 BLBL4 PCHBL VDD VDD prech
XPU5 BLU5 BLBU5 PCHBU VDD VDD prech
XPL5 BLL5 BLBL5 PCHBL VDD VDD prech
XPU6 BLU6 BLBU6 PCHBU VDD VDD prech
XPL6 BLL6 BLBL6 PCHBL VDD VDD prech
XPU7 BLU7 BLBU7 PCHBU VDD VDD prech
XPL7 BLL7 BLBL7 PCHBL VDD VDD prech
XPU8 BLU8 BLBU8 PCHBU VDD VDD prech
XPL8 BLL8 BLBL8 PCHBL VDD VDD prech
XPU9 BLU9 BLBU9 PCHBU VDD VDD prech
XPL9 BLL9 BLBL9 PCHBL VDD VDD prech
XPU10 BLU10 BLBU10 PCHBU VDD VDD prech
XPL10 BLL10 BLBL10 PCHBL VDD VDD prech
XPU11 BLU11 BLBU11 PCHBU VDD VDD prech
XPL11 BLL11 BLBL11 PCHBL VDD VDD prech
XPU12 BLU12 BLBU12 PCHBU VDD VDD prech
XPL12 BLL12 BLBL12 PCHBL VDD VDD prech
XPU13 BLU13 BLBU13 PCHBU VDD VDD prech
XPL13 BLL13 BLBL13 PCHBL VDD VDD prech
XPU14 BLU14 BLBU14 PCHBU VDD VDD prech
XPL14 BLL14 BLBL14 PCHBL VDD VDD prech
XPU15 BLU15 BLBU15 PCHBU VDD VDD prech
XPL15 BLL15 BLBL15 PCHBL VDD VDD prech
XPRR RBLR RBLRB PCHBR VDD VDD prech
XPRW RBLW RBLWB PCHBR VDD VDD prech
* RBLW carries an isolation device's drain, held off as in a write, so that it is loaded
* exactly as a data half-bitline and does not run ahead of them.
XMIRW RBLW VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sensing
XSA0 BLU0 BLBU0 BLL0 BLBL0 ISOUB ISOLB SAE SA0 SAB0 VDD VSS senseamp
XSA1 BLU1 BLBU1 BLL1 BLBL1 ISOUB ISOLB SAE SA1 SAB1 VDD VSS senseamp
XSA2 BLU2 BLBU2 BLL2 BLBL2 ISOUB ISOLB SAE SA2 SAB2 VDD VSS senseamp
XSA3 BLU3 BLBU3 BLL3 BLBL3 ISOUB ISOLB SAE SA3 SAB3 VDD VSS senseamp
XSA4 BLU4 BLBU4 BLL4 BLBL4 ISOUB ISOLB SAE SA4 SAB4 VDD VSS senseamp
XSA5 BLU5 BLBU5 BLL5 BLBL5 ISOUB ISOLB SAE SA5 SAB5 VDD VSS senseamp
XSA6 BLU6 BLBU6 BLL6 BLBL6 ISOUB ISOLB SAE SA6 SAB6 VDD VSS senseamp
XSA7 BLU7 BLBU7 BLL7 BLBL7 ISOUB ISOLB SAE SA7 SAB7 VDD VSS senseamp
XSA8 BLU8 BLBU8 BLL8 BLBL8 ISOUB ISOLB SAE SA8 SAB8 VDD VSS senseamp
XSA9 BLU9 BLBU9 BLL9 BLBL9 ISOUB ISOLB SAE SA9 SAB9 VDD VSS senseamp
XSA10 BLU10 BLBU10 BLL10 BLBL10 ISOUB ISOLB SAE SA10 SAB10 VDD VSS senseamp
XSA11 BLU11 BLBU11 BLL11 BLBL11 ISOUB ISOLB SAE SA11 SAB11 VDD VSS senseamp
XSA12 BLU12 BLBU12 BLL12 BLBL12 ISOUB ISOLB SAE SA12 SAB12 VDD VSS senseamp
XSA13 BLU13 BLBU13 BLL13 BLBL13 ISOUB ISOLB SAE SA13 SAB13 VDD VSS senseamp
XSA14 BLU14 BLBU14 BLL14 BLBL14 ISOUB ISOLB SAE SA14 SAB14 VDD VSS senseamp
XSA15 BLU15 BLBU15 BLL15 BLBL15 ISOUB ISOLB SAE SA15 SAB15 VDD VSS senseamp
XOL0 SA0 SAB0 SAE Q0 VDD VSS outlatch
XOL1 SA1 SAB1 SAE Q1 VDD VSS outlatch
XOL2 SA2 SAB2 SAE Q2 VDD VSS outlatch
XOL3 SA3 SAB3 SAE Q3 VDD VSS outlatch
XOL4 SA4 SAB4 SAE Q4 VDD VSS outlatch
XOL5 SA5 SAB5 SAE Q5 VDD VSS outlatch
XOL6 SA6 SAB6 SAE Q6 VDD VSS outlatch
XOL7 SA7 SAB7 SAE Q7 VDD VSS outlatch
XOL8 SA8 SAB8 SAE Q8 VDD VSS outlatch
XOL9 SA9 SAB9 SAE Q9 VDD VSS outlatch
XOL10 SA10 SAB10 SAE Q10 VDD VSS outlatch
XOL11 SA11 SAB11 SAE Q11 VDD VSS outlatch
XOL12 SA12 SAB12 SAE Q12 VDD VSS outlatch
XOL13 SA13 SAB13 SAE Q13 VDD VSS outlatch
XOL14 SA14 SAB14 SAE Q14 VDD VSS outlatch
XOL15 SA15 SAB15 SAE Q15 VDD VSS outlatch
XRS RBLR RDEN SAE VDD VSS replica_sae
* 300 um of met2 on SAE
CWSAE SAE VSS 60f

XWA BLU0 BLBU0 BLL0 BLBL0 BLU1 BLBU1 BLL1 BLBL1 BLU2 BLBU2 BLL2 BLBL2 BLU3 BLBU3 BLL3 BLBL3 BLU4 BLBU4 BLL4 BLBL4 BLU5 BLBU5 BLL5 BLBL5 BLU6 BLBU6 BLL6 BLBL6 BLU7 BLBU7 BLL7 BLBL7 BLU8 BLBU8 BLL8 BLBL8 BLU9 BLBU9 BLL9 BLBL9 BLU10 BLBU10 BLL10 BLBL10 BLU11 BLBU11 BLL11 BLBL11 BLU12 BLBU12 BLL12 BLBL12 BLU13 BLBU13 BLL13 BLBL13 BLU14 BLBU14 BLL14 BLBL14 BLU15 BLBU15 BLL15 BLBL15 RBLW RBLWB WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 HSEL WE RANGE WDONE VDD VSS wa_core
.ends sram16x16
