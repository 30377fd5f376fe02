* Read butterfly of the bitcell at BL = BLB = WL = VDD
.include $ROOT/macro/halfcell.sp
Vsupply vdd 0 {vdd}
Vsweep in 0 0

* both sides driven from one sweep with the loop open
Xtrue in q vdd vdd vdd 0 halfcell
Xcomp in qb vdd vdd vdd 0 halfcell

.save v(q) v(qb)
.dc Vsweep 0 {vdd} 1m

.control
set wr_singlescale
set wr_vecnames
run
wrdata curve_true.txt v(q)
wrdata curve_comp.txt v(qb)
.endc
.end
