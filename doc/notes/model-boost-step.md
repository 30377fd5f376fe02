# Model boost across the nominal-range step

The real-number model has to follow the nominal-range boost of the extracted core, which is a
step in VDD: full while Nd lets go ahead of the plate edge and only Nd's residual once the
starved release slips behind it. The model bench fits at 1.40 and 1.60 V (low range) and at
1.62, 1.68, 1.74, 1.80, 1.86 and 1.98 V (nominal range), and judges the model at 1.46, 1.54,
1.65, 1.71, 1.77 and 1.92 V. These points were fixed before any fit and are never moved. The
row `model_boost` allows 25 mV at every corner.

## Attempts

| attempt | change | tt | ss_cold | ff_hot | snfp_cold | fnsp_hot |
|---|---|---|---|---|---|---|
| 1 | knee and slope of an exponential share law fitted to VDD - WBIAS | 2.54 mV | 16.95 mV | 1.03 mV | 83.14 mV | 1.22 mV |
| 2 | WBIAS node solved from the reference, stack, pull-up and diode currents (below) | 2.42 mV | 13.82 mV | 1.03 mV | 23.74 mV | 1.22 mV |

In attempt 1 the share of the reference current left to the WBIAS diode was
1 - exp((VDD - V_knee) / V_slope), fitted to VDD - WBIAS through a square-law diode. At
snfp_cold this put the knee at 1.712 V with a 30 mV slope, so the model gave -52 mV at 1.71 V,
where the core is still full (-135 mV, release lag -0.25 ns). At ss_cold the judged 1.77 V lies
part-way down the step (core -147 mV, model -163 mV).

## The Wbias node law

From attempt 2 the model solves the WBIAS node itself. Three PMOS devices share its threshold
V_tp and are written with the EKV interpolation F(v) = ln^2(1 + exp(v / (2 n U_T))), with
n = 1.4 and U_T taken from the corner's temperature. Currents are in units of the long pull-up
(0.42/16), and the drawn W/L gives the other two against it (macro/wbias.sp).

| branch | current |
|---|---|
| reference left to the wbn diode | I_left = 16/3 F(VDD - V_tp) - k_stack (VDD - V_on)^2, not below 0 |
| long pull-up, VDD - WBIAS = x | F(VDD - V_tp) - F(VDD - V_tp - n x) |
| WBIAS diode | 10 F(x - V_tp) |

The model bisects x until the pull-up and the diode together carry I_left. The release device
mirrors the diode, so the release current's share of the reference is
s = 10 F(x - V_tp) / (16/3 F(VDD - V_tp)). The lag and the boost keep their earlier form:

    lag  = t_rel (1 + f_floor) / (f_floor + s) - t_lead
    kept = 1 / (1 + exp(4 lag / t_fall))
    boost = residual + (full - residual) kept

V_tp, k_stack and V_on are fitted to VDD - WBIAS at the six nominal fit points. The point of
the law is the pull-up: below about 0.4 V of VDD - WBIAS the node is set by the pull-up in its
linear region, so VDD - WBIAS measures the reference's remaining current there too, and a fit
point just past the step (1.74 V at tt and snfp_cold, 1.80 V at ss_cold) still pins where the
step lies. With the pull-up saturating near VDD - V_tp, the node then jumps to the diode's level
within 30 mV of VDD, which is the step seen in the core.

Three nominal fit points lie above the step at tt and snfp_cold, as many as the law's unknowns,
so the solution is not unique. On synthetic data a second exact solution gives the same node
voltage where the diode conducts but 0.2 V lower in the pull-up's tail. The release is far
behind the plate there either way, so the boost does not move.

Attempt 2 meets the row at every corner, but with little room at snfp_cold. There the model
gives -112 mV at 1.71 V against the core's -135 mV. The node law puts VDD - WBIAS close to the
core's 0.91 V, but the lag law, with only 1.62 and 1.68 V released among the fit points, has
t_rel at its lower bound and reads -0.08 ns where the core's lag is -0.25 ns. A measured release
lag closer to the step, or a lag law tied to the release device's own current, would be the next
step if the margin has to grow.

## Access time

The control path from the CLK pin to the wordline is simulated in the model bench's own deck
(clock buffer, controller, the 21 input flops, decoder and the 18 wordline drivers, with the
accessed row's 16 cells). It is fitted as tau_ctrl / (VDD - v_t_ctrl), so the model's access time
is that plus the read column's wordline-to-SAE and SAE-to-Q laws. The bench prints the model's
figure beside the simulated sum (CLK to WL plus WL to Q).

| corner | 1.62 V model | 1.62 V simulated | 1.40 V model | 1.40 V simulated |
|---|---|---|---|---|
| tt | 1.696 ns | 1.683 ns | 2.378 ns | 2.391 ns |
| ss_cold | 2.071 ns | 2.055 ns | 3.105 ns | 3.118 ns |
| ff_hot | 1.416 ns | 1.404 ns | 1.851 ns | 1.863 ns |
| snfp_cold | 1.716 ns | 1.704 ns | 2.451 ns | 2.463 ns |
| fnsp_hot | 1.661 ns | 1.647 ns | 2.242 ns | 2.257 ns |

At ss_cold the whole-macro `rw` bench reads 2.23 ns at 1.62 V and 3.28 ns at 1.40 V, so the
block sum is 0.17 ns short at both supplies. Where the difference arises in the macro has not
been traced yet.
