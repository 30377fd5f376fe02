* Write-bias start-up: supply ramp with RANGE low, and RANGE falling at full supply
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include macro/boosttiming.sp

* supply ramp, 200 ns from 0 to VDD
Vramp vramp 0 PWL(0 0 10n 0 210n {vdd})
Vsupply vdd 0 {vdd}
Vcore vcore 0 {vdd}

* inputs through kit buffers: RBLW precharged high, WE and HSEL idle
Xbrblw_a vramp 0 0 vramp vramp rblw_a sky130_fd_sc_hd__buf_2
Xbidle_a 0 0 0 vramp vramp idle_a sky130_fd_sc_hd__buf_2
Xbrblw_b vdd 0 0 vdd vdd rblw_b sky130_fd_sc_hd__buf_2
Xbidle_b 0 0 0 vdd vdd idle_b sky130_fd_sc_hd__buf_2

* RANGE low from the start for the ramp, and falling at 300 ns for the second copy
Vrange range_src 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
Xbrange_b range_src 0 0 vdd vdd range_b sky130_fd_sc_hd__buf_2

Xramp rblw_a idle_a idle_a idle_a wei_a su_a sub_a sl_a slb_a ws1b_a ws0_a wbias_a wdone_a vramp 0 boosttiming
Xrange rblw_b idle_b idle_b range_b wei_b su_b sub_b sl_b slb_b ws1b_b ws0_b wbias_b wdone_b vcore 0 boosttiming

* output loads: 17 slices on WEI, SU, SUB, SL, SLB and WS0, the plate driver on WS1B
Cwei_a wei_a 0 90f
Csu_a su_a 0 40f
Csub_a sub_a 0 40f
Csl_a sl_a 0 40f
Cslb_a slb_a 0 40f
Cws0_a ws0_a 0 60f
Cws1b_a ws1b_a 0 20f
Cwei_b wei_b 0 90f
Csu_b su_b 0 40f
Csub_b sub_b 0 40f
Csl_b sl_b 0 40f
Cslb_b slb_b 0 40f
Cws0_b ws0_b 0 60f
Cws1b_b ws1b_b 0 20f

.save v(wbias_a) v(wbias_b) i(Vcore)
.tran 0.5n 700n

.control
run

* last time each bias is outside 2% of its value at the end of the run
let final_a = v(wbias_a)[length(v(wbias_a)) - 1]
let final_b = v(wbias_b)[length(v(wbias_b)) - 1]
let out_a = (abs(v(wbias_a) - final_a) gt 0.02 * final_a) * time
let out_b = (abs(v(wbias_b) - final_b) gt 0.02 * final_b) * time
let settle_ramp_ns = (vecmax(out_a) - 210e-9) * 1e9
let settle_range_ns = (vecmax(out_b) - 300e-9) * 1e9
* A bias already within 2% when its step ends counts as settled at once.
if settle_ramp_ns < 0
  let settle_ramp_ns = 0
end
if settle_range_ns < 0
  let settle_range_ns = 0
end
let t_settle_ns = settle_ramp_ns
if settle_range_ns > t_settle_ns
  let t_settle_ns = settle_range_ns
end
let wbias_mv = final_b * 1000
let bias_ua = abs(i(Vcore)[length(time) - 1]) * 1e6
echo "t_settle_ramp_ns = $&settle_ramp_ns"
echo "t_settle_range_ns = $&settle_range_ns"
echo "t_settle_ns = $&t_settle_ns"
echo "wbias_mv = $&wbias_mv"
echo "bias_ua = $&bias_ua"
.endc
.end
