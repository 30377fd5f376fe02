* 16 x 16 array in two halves, with the replica columns

.subckt row16 WL BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDD VSS
XC0 BL0 BLB0 WL VDD VSS bitcell
XC1 BL1 BLB1 WL VDD VSS bitcell
XC2 BL2 BLB2 WL VDD VSS bitcell
XC3 BL3 BLB3 WL VDD VSS bitcell
XC4 BL4 BLB4 WL VDD VSS bitcell
XC5 BL5 BLB5 WL VDD VSS bitcell
XC6 BL6 BLB6 WL VDD VSS bitcell
XC7 BL7 BLB7 WL VDD VSS bitcell
XC8 BL8 BLB8 WL VDD VSS bitcell
XC9 BL9 BLB9 WL VDD VSS bitcell
XC10 BL10 BLB10 WL VDD VSS bitcell
XC11 BL11 BLB11 WL VDD VSS bitcell
XC12 BL12 BLB12 WL VDD VSS bitcell
XC13 BL13 BLB13 WL VDD VSS bitcell
XC14 BL14 BLB14 WL VDD VSS bitcell
XC15 BL15 BLB15 WL VDD VSS bitcell
.ends row16

.subckt halfarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDD VSS
XR0 WL0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDD VSS row16
XR1 WL1 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDD VSS row16
XR2 WL2 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDD VSS row16
XR3 WL3 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDD VSS row16
XR4 WL4 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDD VSS row16
XR5 WL5 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDD VSS row16
XR6 WL6 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDD VSS row16
XR7 WL7 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VDD VSS row16
.ends halfarray

.subckt readreplica RWL RBLR RBLRB VDD VSS
* four cells on RWL pull RBLR down; the rest stay off
XP0 RBLR RBLRB RWL VDD VSS rcell
XP1 RBLR RBLRB RWL VDD VSS rcell
XP2 RBLR RBLRB RWL VDD VSS rcell
XP3 RBLR RBLRB RWL VDD VSS rcell
XO4 RBLR RBLRB VSS VDD VSS rcell
XO5 RBLR RBLRB VSS VDD VSS rcell
XO6 RBLR RBLRB VSS VDD VSS rcell
XO7 RBLR RBLRB VSS VDD VSS rcell
.ends readreplica

.subckt boostreplica RWL RBLW RBLWB VDD VSS
* edge cell turned so that its high side sits on RBLW and fights the write pull-down
XE RBLWB RBLW RWL VDD VSS rcell
XO1 RBLWB RBLW VSS VDD VSS rcell
XO2 RBLWB RBLW VSS VDD VSS rcell
XO3 RBLWB RBLW VSS VDD VSS rcell
XO4 RBLWB RBLW VSS VDD VSS rcell
XO5 RBLWB RBLW VSS VDD VSS rcell
XO6 RBLWB RBLW VSS VDD VSS rcell
XO7 RBLWB RBLW VSS VDD VSS rcell
.ends boostreplica

.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWLR RWLW BLU0 BLBU0 BLL0 BLBL0 BLU1 BLBU1 BLL1 BLBL1 BLU2 BLBU2 BLL2 BLBL2 BLU3 BLBU3 BLL3 BLBL3 BLU4 BLBU4 BLL4 BLBL4 BLU5 BLBU5 BLL5 BLBL5 BLU6 BLBU6 BLL6 BLBL6 BLU7 BLBU7 BLL7 BLBL7 BLU8 BLBU8 BLL8 BLBL8 BLU9 BLBU9 BLL9 BLBL9 BLU10 BLBU10 BLL10 BLBL10 BLU11 BLBU11 BLL11 BLBL11 BLU12 BLBU12 BLL12 BLBL12 BLU13 BLBU13 BLL13 BLBL13 BLU14 BLBU14 BLL14 BLBL14 BLU15 BLBU15 BLL15 BLBL15 RBLR RBLRB RBLW RBLWB VDD VSS
XLO WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BLL0 BLBL0 BLL1 BLBL1 BLL2 BLBL2 BLL3 BLBL3 BLL4 BLBL4 BLL5 BLBL5 BLL6 BLBL6 BLL7 BLBL7 BLL8 BLBL8 BLL9 BLBL9 BLL10 BLBL10 BLL11 BLBL11 BLL12 BLBL12 BLL13 BLBL13 BLL14 BLBL14 BLL15 BLBL15 VDD VSS halfarray
XUP WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLU0 BLBU0 BLU1 BLBU1 BLU2 BLBU2 BLU3 BLBU3 BLU4 BLBU4 BLU5 BLBU5 BLU6 BLBU6 BLU7 BLBU7 BLU8 BLBU8 BLU9 BLBU9 BLU10 BLBU10 BLU11 BLBU11 BLU12 BLBU12 BLU13 BLBU13 BLU14 BLBU14 BLU15 BLBU15 VDD VSS halfarray
XRR RWLR RBLR RBLRB VDD VSS readreplica
XBR RWLW RBLW RBLWB VDD VSS boostreplica
.ends array
