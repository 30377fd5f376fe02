* 6T bitcell
.subckt bitcell BL BLB WL VDD VSS
* q on the BL side, qb on the BLB side
Xtrue qb q BL WL VDD VSS halfcell
Xcomp q qb BLB WL VDD VSS halfcell
.ends bitcell
