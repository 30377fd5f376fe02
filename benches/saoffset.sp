* saoffset: sense-amplifier input offset by bisection over the bitline split
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include macro/bitcell.sp
.include macro/rcell.sp

* split under test, BLU minus BLBU
.param split=0

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* RANGE has no load in the read path
Vrange range_in 0 {lowrange*vdd}
Xrange range_in vss vss vdd vdd range sky130_fd_sc_hd__buf_2

* controls: upper half connected, lower half idle
Viso isoub_in 0 0
Vidle isolb_in 0 {vdd}
Xbiu isoub_in vss vss vdd vdd isoub sky130_fd_sc_hd__buf_2
Xbil isolb_in vss vss vdd vdd isolb sky130_fd_sc_hd__buf_2

* SAE from its own driver, on a replica bitline that falls after 0.3 ns
Vrden rden_in 0 {vdd}
Vrblr rblr_in 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
Xbrden rden_in vss vss vdd vdd rden sky130_fd_sc_hd__buf_2
Xbrblr rblr_in vss vss vdd vdd rblr sky130_fd_sc_hd__buf_2
Xrs rblr rden sae vdd vss replica_sae
* 15 more sense amplifiers and output latches, 300 um of met1
Csae sae 0 285f

* upper half-bitlines hold the split, precharge off
Xu0 blu bbu 0 vdd vss bitcell
Xu1 blu bbu 0 vdd vss bitcell
Xu2 blu bbu 0 vdd vss bitcell
Xu3 blu bbu 0 vdd vss bitcell
Xu4 blu bbu 0 vdd vss bitcell
Xu5 blu bbu 0 vdd vss bitcell
Xu6 blu bbu 0 vdd vss bitcell
Xu7 blu bbu 0 vdd vss bitcell
Xpu blu bbu vdd vdd vdd prech
* 20 um of met1 and the write driver's segment-device drain
Cblu blu 0 6f
Cbbu bbu 0 6f

* lower half-bitlines precharged
Xpl bll bbl vss vdd vdd prech
Cbll bll 0 6f
Cbbl bbl 0 6f

Xsa blu bbu bll bbl isoub isolb sae sa sab vdd vss senseamp
Xol sa sab sae q vdd vss outlatch
Cq q 0 12f

* the higher bitline sits at VDD, the sense nodes follow their bitlines
.ic v(blu)={vdd + min(split, 0)} v(bbu)={vdd - max(split, 0)}
.ic v(sa)={vdd + min(split, 0)} v(sab)={vdd - max(split, 0)}
.ic v(xu0.q)=0 v(xu0.qb)={vdd} v(xu1.q)={vdd} v(xu1.qb)=0 v(xu2.q)=0 v(xu2.qb)={vdd}
.ic v(xu3.q)={vdd} v(xu3.qb)=0 v(xu4.q)=0 v(xu4.qb)={vdd} v(xu5.q)={vdd} v(xu5.qb)=0
.ic v(xu6.q)=0 v(xu6.qb)={vdd} v(xu7.q)={vdd} v(xu7.qb)=0
.ic v(xol.m)=0 v(xol.mb)={vdd} v(q)=0

.save v(sa) v(sab) v(sae) v(vdd)

* Bisection over +-100 mV, 12 steps. The amplifier's mismatch draw stays fixed across
* alterparam and reset, so every step sees the same sample. The offset is then read where the
* latch sees it, as the split of SA and SAB when SAE starts to rise, as rw reads its split.
.control
let low = -0.1
let high = 0.1
let sense_low = -0.1
let sense_high = 0.1
let step = 0
while step lt 12
  let middle = (low + high)/2
  alterparam split = $&middle
  reset
  tran 2p 2n
  let level = 0.1*v(vdd)[0]
  let sense = v(sa) - v(sab)
  meas tran sense_at find sense when v(sae)=$&level rise=1
  let last = length(v(sa)) - 1
  let decision = v(sa)[last] - v(sab)[last]
  if decision gt 0
    let high = middle
    let sense_high = sense_at
  else
    let low = middle
    let sense_low = sense_at
  end
  destroy all
  let step = step + 1
end
let offset_mv = 1000*(sense_low + sense_high)/2
let pinned = (abs(1000*(low + high)/2) gt 99)
echo "offset_mv = $&offset_mv"
echo "offset_pinned = $&pinned"
.endc
.end
