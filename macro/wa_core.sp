* Write-assist core: 16 data slices, the boost-replica slice, plate driver and timing
.subckt wa_core
+ BLU0 BLBU0 BLL0 BLBL0 BLU1 BLBU1 BLL1 BLBL1 BLU2 BLBU2 BLL2 BLBL2
+ BLU3 BLBU3 BLL3 BLBL3 BLU4 BLBU4 BLL4 BLBL4 BLU5 BLBU5 BLL5 BLBL5
+ BLU6 BLBU6 BLL6 BLBL6 BLU7 BLBU7 BLL7 BLBL7 BLU8 BLBU8 BLL8 BLBL8
+ BLU9 BLBU9 BLL9 BLBL9 BLU10 BLBU10 BLL10 BLBL10 BLU11 BLBU11 BLL11 BLBL11
+ BLU12 BLBU12 BLL12 BLBL12 BLU13 BLBU13 BLL13 BLBL13 BLU14 BLBU14 BLL14 BLBL14
+ BLU15 BLBU15 BLL15 BLBL15 RBLW RBLWB WD0 WD1 WD2 WD3 WD4 WD5
+ WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 HSEL WE
+ RANGE WDONE VDD VSS

Xslice0 BLU0 BLBU0 BLL0 BLBL0 WD0 wei su sub sl slb ws0 plate platel ndg0 VDD VSS wdslice
Xslice1 BLU1 BLBU1 BLL1 BLBL1 WD1 wei su sub sl slb ws0 plate platel ndg1 VDD VSS wdslice
Xslice2 BLU2 BLBU2 BLL2 BLBL2 WD2 wei su sub sl slb ws0 plate platel ndg2 VDD VSS wdslice
Xslice3 BLU3 BLBU3 BLL3 BLBL3 WD3 wei su sub sl slb ws0 plate platel ndg3 VDD VSS wdslice
Xslice4 BLU4 BLBU4 BLL4 BLBL4 WD4 wei su sub sl slb ws0 plate platel ndg4 VDD VSS wdslice
Xslice5 BLU5 BLBU5 BLL5 BLBL5 WD5 wei su sub sl slb ws0 plate platel ndg5 VDD VSS wdslice
Xslice6 BLU6 BLBU6 BLL6 BLBL6 WD6 wei su sub sl slb ws0 plate platel ndg6 VDD VSS wdslice
Xslice7 BLU7 BLBU7 BLL7 BLBL7 WD7 wei su sub sl slb ws0 plate platel ndg7 VDD VSS wdslice
Xslice8 BLU8 BLBU8 BLL8 BLBL8 WD8 wei su sub sl slb ws0 plate platel ndg8 VDD VSS wdslice
Xslice9 BLU9 BLBU9 BLL9 BLBL9 WD9 wei su sub sl slb ws0 plate platel ndg9 VDD VSS wdslice
Xslice10 BLU10 BLBU10 BLL10 BLBL10 WD10 wei su sub sl slb ws0 plate platel ndg10 VDD VSS wdslice
Xslice11 BLU11 BLBU11 BLL11 BLBL11 WD11 wei su sub sl slb ws0 plate platel ndg11 VDD VSS wdslice
Xslice12 BLU12 BLBU12 BLL12 BLBL12 WD12 wei su sub sl slb ws0 plate platel ndg12 VDD VSS wdslice
Xslice13 BLU13 BLBU13 BLL13 BLBL13 WD13 wei su sub sl slb ws0 plate platel ndg13 VDD VSS wdslice
Xslice14 BLU14 BLBU14 BLL14 BLBL14 WD14 wei su sub sl slb ws0 plate platel ndg14 VDD VSS wdslice
Xslice15 BLU15 BLBU15 BLL15 BLBL15 WD15 wei su sub sl slb ws0 plate platel ndg15 VDD VSS wdslice

* dummy capacitors at both ends of the slice row, plates on VSS
XCBD0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
XCBD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

* The replica slice always writes 0 through its upper segment, so it pulls RBLW. Its Nd gate
* (ndr) tells the plate driver that Nd has let go.
Xreplica RBLW RBLWB VDD VDD VSS wei VDD VSS VSS VDD ws0 plate platel ndr VDD VSS wdslice

Xplate ws1 ndr WE plate platel RANGE VDD VSS plate
* timing, in signal order
Xselect WE HSEL web wei su sub sl slb VDD VSS wselect
Xfire RBLW web fire fireb VDD VSS firelatch
Xcmd fire ws1 VDD VSS platecmd
Xrelease fireb rec rangeb wbias ws0 VDD VSS release
Xbias RANGE rangeb wbias VDD VSS wbias
Xreclamp plate WE rec WDONE VDD VSS reclamp
.ends wa_core
