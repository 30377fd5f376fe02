* Write-bias start-up: supply ramp with RANGE low, and RANGE falling at full supply
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include macro/wbias.sp
.include macro/release.sp

* supply ramp, 200 ns from 0 to VDD
Vramp vramp 0 PWL(0 0 10n 0 210n {vdd})
Vsupply vdd 0 {vdd}
Vcore vcore 0 {vdd}

* inputs through kit buffers: the fire latch's fireb high, the clamp idle
Xbfireb_a vramp 0 0 vramp vramp fireb_a sky130_fd_sc_hd__buf_2
Xbidle_a 0 0 0 vramp vramp idle_a sky130_fd_sc_hd__buf_2
Xbfireb_b vdd 0 0 vdd vdd fireb_b sky130_fd_sc_hd__buf_2
Xbidle_b 0 0 0 vdd vdd idle_b sky130_fd_sc_hd__buf_2

* RANGE low from the start for the ramp, and falling at 300 ns for the second copy
Vrange range_src 0 PWL(0 {vdd} 300n {vdd} 300.1n 0)
Xbrange_b range_src 0 0 vdd vdd range_b sky130_fd_sc_hd__buf_2

* the bias generator loaded by the release stage, which is idle: fire latch clear, no clamp
Xbias_a idle_a rangeb_a wbias_a vramp 0 wbias
Xrel_a fireb_a idle_a rangeb_a wbias_a ws0_a vramp 0 release
Xbias_b range_b rangeb_b wbias_b vcore 0 wbias
Xrel_b fireb_b idle_b rangeb_b wbias_b ws0_b vcore 0 release

* WS0 runs to the 17 slices
Cws0_a ws0_a 0 60f
Cws0_b ws0_b 0 60f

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
