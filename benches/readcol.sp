* readcol: one data column and the read-replica column, read of each half
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include macro/bitcell.sp
.include macro/rcell.sp

* cycle timing
.param period={8n + 4n*lowrange}
.param window={2.5n + 2.5n*lowrange}
.param t1=2n
.param t2={t1 + period}
.param tstop={t2 + period}
.param edge=100p

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* RANGE has no load in the read path
Vrange range_in 0 {lowrange*vdd}
Xrange range_in vss vss vdd vdd range sky130_fd_sc_hd__buf_2

* controller stand-ins
Vpchb pchb_in 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+window} {vdd} {t1+window+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+window} {vdd} {t2+window+edge} 0)
Vrden rden_in 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+window} {vdd} {t1+window+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+window} {vdd} {t2+window+edge} 0)
Vselu selub_in 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t1+window-0.2n} 0 {t1+window-0.2n+edge} {vdd})
Vsell sellb_in 0 pwl(0 {vdd} {t2} {vdd} {t2+edge} 0 {t2+window-0.2n} 0 {t2+window-0.2n+edge} {vdd})
Vwlu wlub_in 0 pwl(0 {vdd} {t1+0.5n} {vdd} {t1+0.5n+edge} 0 {t1+window} 0 {t1+window+edge} {vdd})
Vwll wllb_in 0 pwl(0 {vdd} {t2+0.5n} {vdd} {t2+0.5n+edge} 0 {t2+window} 0 {t2+window+edge} {vdd})
Vrwl rwlb_in 0 pwl(0 {vdd} {t1+0.5n} {vdd} {t1+0.5n+edge} 0 {t1+window} 0 {t1+window+edge} {vdd}
+ {t2+0.5n} {vdd} {t2+0.5n+edge} 0 {t2+window} 0 {t2+window+edge} {vdd})
Xbpchb pchb_in vss vss vdd vdd pchb sky130_fd_sc_hd__buf_2
Xbrden rden_in vss vss vdd vdd rden sky130_fd_sc_hd__buf_2
Xbselu selub_in vss vss vdd vdd selub sky130_fd_sc_hd__buf_2
Xbsell sellb_in vss vss vdd vdd sellb sky130_fd_sc_hd__buf_2
Xbwlu wlub_in vss vss vdd vdd wlub sky130_fd_sc_hd__buf_2
Xbwll wllb_in vss vss vdd vdd wllb sky130_fd_sc_hd__buf_2
Xbrwl rwlb_in vss vss vdd vdd rwlb sky130_fd_sc_hd__buf_2

* wordlines and isolation end on SAE, as the controller does
Xgwlu wlub sae vss vss vdd vdd wlu1 sky130_fd_sc_hd__nor2_1
Xgwll wllb sae vss vss vdd vdd wll1 sky130_fd_sc_hd__nor2_1
Xgrwl rwlb sae vss vss vdd vdd rwl1 sky130_fd_sc_hd__nor2_1
Xiwlu wlu1 vss vss vdd vdd wlu2 sky130_fd_sc_hd__inv_1
Xiwll wll1 vss vss vdd vdd wll2 sky130_fd_sc_hd__inv_1
Xirwl rwl1 vss vss vdd vdd rwl2 sky130_fd_sc_hd__inv_1
Xdwlu wlu2 vss vss vdd vdd wlu sky130_fd_sc_hd__inv_4
Xdwll wll2 vss vss vdd vdd wll sky130_fd_sc_hd__inv_4
Xdrwl rwl2 vss vss vdd vdd rwl sky130_fd_sc_hd__inv_4
Xgisu selub sae vss vss vdd vdd isoub sky130_fd_sc_hd__or2_2
Xgisl sellb sae vss vss vdd vdd isolb sky130_fd_sc_hd__or2_2

* wordline loads: 15 more columns of pass gates and 50 um of met1
Cwlu wlu 0 55f
Cwll wll 0 55f
* replica wordline: boost-replica edge cell and 90 um of met1
Crwl rwl 0 21f

* upper half, word 15 accessed
Xu8 blu bbu 0 vdd vss bitcell
Xu9 blu bbu 0 vdd vss bitcell
Xu10 blu bbu 0 vdd vss bitcell
Xu11 blu bbu 0 vdd vss bitcell
Xu12 blu bbu 0 vdd vss bitcell
Xu13 blu bbu 0 vdd vss bitcell
Xu14 blu bbu 0 vdd vss bitcell
Xu15 blu bbu wlu vdd vss bitcell

* lower half, word 0 accessed
Xl0 bll bbl wll vdd vss bitcell
Xl1 bll bbl 0 vdd vss bitcell
Xl2 bll bbl 0 vdd vss bitcell
Xl3 bll bbl 0 vdd vss bitcell
Xl4 bll bbl 0 vdd vss bitcell
Xl5 bll bbl 0 vdd vss bitcell
Xl6 bll bbl 0 vdd vss bitcell
Xl7 bll bbl 0 vdd vss bitcell

* half-bitline wire, 20 um of met1 each, and the write driver's segment-device drain
Cblu blu 0 6f
Cbbu bbu 0 6f
Cbll bll 0 6f
Cbbl bbl 0 6f

* precharge and sensing
Xpu blu bbu pchb vdd vdd prech
Xpl bll bbl pchb vdd vdd prech
Xsa blu bbu bll bbl isoub isolb sae sa sab vdd vss senseamp
Xol sa sab sae q vdd vss outlatch
Cq q 0 10f
* output wire, 10 um of met1
Cqw q 0 2f

* read-replica column, k = 4 cells on RWL
Xr0 rblr rblrb rwl vdd vss rcell
Xr1 rblr rblrb rwl vdd vss rcell
Xr2 rblr rblrb rwl vdd vss rcell
Xr3 rblr rblrb rwl vdd vss rcell
Xr4 rblr rblrb 0 vdd vss rcell
Xr5 rblr rblrb 0 vdd vss rcell
Xr6 rblr rblrb 0 vdd vss rcell
Xr7 rblr rblrb 0 vdd vss rcell
* 20 um of met1
Crblr rblr 0 4f
Crblrb rblrb 0 4f
Xpr rblr rblrb pchb vdd vdd prech
Xrs rblr rden sae vdd vss replica_sae

* SAE load: 15 more sense amplifiers and output latches (15 fF each), 300 um of met1
Csae sae 0 285f

* cell and latch states: word 15 and word 0 hold opposite data, the rest the complement of theirs
.ic v(xu15.q)={vdd} v(xu15.qb)=0
.ic v(xu8.q)=0 v(xu8.qb)={vdd} v(xu9.q)=0 v(xu9.qb)={vdd} v(xu10.q)=0 v(xu10.qb)={vdd}
.ic v(xu11.q)=0 v(xu11.qb)={vdd} v(xu12.q)=0 v(xu12.qb)={vdd} v(xu13.q)=0 v(xu13.qb)={vdd}
.ic v(xu14.q)=0 v(xu14.qb)={vdd}
.ic v(xl0.q)=0 v(xl0.qb)={vdd}
.ic v(xl1.q)={vdd} v(xl1.qb)=0 v(xl2.q)={vdd} v(xl2.qb)=0 v(xl3.q)={vdd} v(xl3.qb)=0
.ic v(xl4.q)={vdd} v(xl4.qb)=0 v(xl5.q)={vdd} v(xl5.qb)=0 v(xl6.q)={vdd} v(xl6.qb)=0
.ic v(xl7.q)={vdd} v(xl7.qb)=0
.ic v(xr0.qb)={vdd} v(xr1.qb)={vdd} v(xr2.qb)={vdd} v(xr3.qb)={vdd}
.ic v(xr4.qb)={vdd} v(xr5.qb)={vdd} v(xr6.qb)={vdd} v(xr7.qb)={vdd}
.ic v(sa)={vdd} v(sab)={vdd} v(xol.m)=0 v(xol.mb)={vdd} v(q)=0

.tran 5p {tstop}
.save v(blu) v(bbu) v(bll) v(bbl) v(wlu) v(wll) v(sae) v(q) v(sa) v(sab) v(vdd) v(range_in)

.control
run
let half = v(vdd)[0]/2
let lowrange = v(range_in)[0]/v(vdd)[0]
let t_second = 10e-9 + 4e-9*lowrange
let t_last = 18e-9 + 8e-9*lowrange - 10e-12

* figures of each read
meas tran blu_sae find v(blu) when v(sae)=$&half rise=1
meas tran bbu_sae find v(bbu) when v(sae)=$&half rise=1
meas tran bll_sae find v(bll) when v(sae)=$&half rise=2
meas tran bbl_sae find v(bbl) when v(sae)=$&half rise=2
meas tran sa_upper find v(sa) when v(sae)=$&half rise=1
meas tran sab_upper find v(sab) when v(sae)=$&half rise=1
meas tran sa_lower find v(sa) when v(sae)=$&half rise=2
meas tran sab_lower find v(sab) when v(sae)=$&half rise=2
meas tran wl_sae_upper trig v(wlu) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran wl_sae_lower trig v(wll) val=$&half rise=1 targ v(sae) val=$&half rise=2
meas tran sae_q_upper trig v(sae) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran sae_q_lower trig v(sae) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran q_before find v(q) at=2e-9
meas tran q_after_upper find v(q) at=$&t_second
meas tran q_after_lower find v(q) at=$&t_last

* worst of the two reads
let split_upper = blu_sae - bbu_sae
let split_lower = bbl_sae - bll_sae
let split_mv = 1000*(split_upper lt split_lower ? split_upper : split_lower)
let sense_upper = sa_upper - sab_upper
let sense_lower = sab_lower - sa_lower
let sense_split_mv = 1000*(sense_upper lt sense_lower ? sense_upper : sense_lower)
let t_wl_sae_ns = 1e9*(wl_sae_upper gt wl_sae_lower ? wl_sae_upper : wl_sae_lower)
let t_sae_q_ns = 1e9*(sae_q_upper gt sae_q_lower ? sae_q_upper : sae_q_lower)
let errors = (q_before gt half) + (q_after_upper lt half) + (q_after_lower gt half)
echo "split_mv = $&split_mv"
echo "sense_split_mv = $&sense_split_mv"
echo "t_wl_sae_ns = $&t_wl_sae_ns"
echo "t_sae_q_ns = $&t_sae_q_ns"
echo "errors = $&errors"
.endc
.end
