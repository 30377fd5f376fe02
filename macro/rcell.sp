* Replica bitcell, q held low
.subckt rcell BL BLB WL VDD VSS
* true half driven from VDD, so q stays at ground
Xtrue VDD q BL WL VDD VSS halfcell
Xcomp q qb BLB WL VDD VSS halfcell
.ends rcell
