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

In attempt 1 the share of the reference current left to the WBIAS diode was
1 - exp((VDD - V_knee) / V_slope), fitted to VDD - WBIAS through a square-law diode. At
snfp_cold this put the knee at 1.712 V with a 30 mV slope, so the model gave -52 mV at 1.71 V,
where the core is still full (-135 mV, release lag -0.25 ns). At ss_cold the judged 1.77 V lies
part-way down the step (core -147 mV, model -163 mV).
