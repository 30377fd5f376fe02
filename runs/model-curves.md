# The real-number model against VDD

Model, `model/sram16x16_rnm.sv` with the coefficients that the `model` bench fitted at each corner in the clean-clone CI run of revision 2170e5e, from `make model-curves`. RANGE is high (lowrange = 1) from 1.30 to 1.60 V and low from 1.62 V. The plot draws the same run's transistor access times (`rw`, extracted write-assist core, the rest schematic) as points.

| corner | VDD (V) | lowrange | access (ns) | boost (mV) | write succeeds |
|---|---|---|---|---|---|
| tt | 1.30 | 1 | 2.906 | -219.9 | 1 |
| tt | 1.40 | 1 | 2.378 | -235.0 | 1 |
| tt | 1.50 | 1 | 2.011 | -250.1 | 1 |
| tt | 1.60 | 1 | 1.742 | -265.2 | 1 |
| tt | 1.62 | 0 | 1.696 | -141.4 | 1 |
| tt | 1.80 | 0 | 1.372 | -14.9 | 1 |
| tt | 1.98 | 0 | 1.151 | -16.2 | 1 |
| ss_cold | 1.30 | 1 | 4.012 | -237.4 | 1 |
| ss_cold | 1.40 | 1 | 3.105 | -254.4 | 1 |
| ss_cold | 1.50 | 1 | 2.531 | -271.3 | 1 |
| ss_cold | 1.60 | 1 | 2.136 | -288.2 | 1 |
| ss_cold | 1.62 | 0 | 2.071 | -156.4 | 1 |
| ss_cold | 1.80 | 0 | 1.624 | -15.8 | 1 |
| ss_cold | 1.98 | 0 | 1.335 | -17.3 | 1 |
| ff_hot | 1.30 | 1 | 2.150 | -203.8 | 1 |
| ff_hot | 1.40 | 1 | 1.851 | -217.1 | 1 |
| ff_hot | 1.50 | 1 | 1.625 | -230.3 | 1 |
| ff_hot | 1.60 | 1 | 1.447 | -243.6 | 1 |
| ff_hot | 1.62 | 0 | 1.416 | -12.9 | 1 |
| ff_hot | 1.80 | 0 | 1.187 | -14.3 | 1 |
| ff_hot | 1.98 | 0 | 1.020 | -15.8 | 1 |
| snfp_cold | 1.30 | 1 | 3.038 | -216.8 | 1 |
| snfp_cold | 1.40 | 1 | 2.451 | -231.9 | 1 |
| snfp_cold | 1.50 | 1 | 2.053 | -247.0 | 1 |
| snfp_cold | 1.60 | 1 | 1.765 | -262.1 | 1 |
| snfp_cold | 1.62 | 0 | 1.716 | -139.3 | 1 |
| snfp_cold | 1.80 | 0 | 1.376 | -14.9 | 1 |
| snfp_cold | 1.98 | 0 | 1.147 | -16.1 | 1 |
| fnsp_hot | 1.30 | 1 | 2.665 | -224.5 | 1 |
| fnsp_hot | 1.40 | 1 | 2.242 | -239.5 | 1 |
| fnsp_hot | 1.50 | 1 | 1.935 | -254.4 | 1 |
| fnsp_hot | 1.60 | 1 | 1.702 | -269.4 | 1 |
| fnsp_hot | 1.62 | 0 | 1.661 | -13.6 | 1 |
| fnsp_hot | 1.80 | 0 | 1.369 | -15.5 | 1 |
| fnsp_hot | 1.98 | 0 | 1.164 | -17.5 | 1 |
