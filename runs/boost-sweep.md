# Core bench boost against VDD

Schematic, bench `core`, every written bitline of the boosted write, from `make boost-sweep` (signoff output in `boost-sweep.log`). RANGE is high (lowrange = 1) up to 1.58 V and low from 1.62 V. The worst figure is the extreme nearest to the range's bound, which is -300 to -150 mV in the low range and -100 mV in the nominal range. The window is judged only where a row sets it.

| corner | VDD (V) | lowrange | worst (mV) | deepest (mV) | column | shallowest (mV) | column | window |
|---|---|---|---|---|---|---|---|---|
| tt | 1.30 | 1 | -247.43 | -247.43 | blbu3 | -246.56 | blu0 |  |
| tt | 1.34 | 1 | -255.90 | -255.90 | blbu3 | -254.89 | blu0 |  |
| tt | 1.38 | 1 | -264.16 | -264.16 | blbu3 | -263.01 | blu0 |  |
| tt | 1.40 | 1 | -268.08 | -268.08 | blbu3 | -266.81 | blu0 | inside >= -300 and <= -150 (core_boost_low) |
| tt | 1.42 | 1 | -272.54 | -272.54 | blbu3 | -271.15 | blu0 |  |
| tt | 1.46 | 1 | -280.74 | -280.74 | blbu3 | -279.01 | blu0 |  |
| tt | 1.50 | 1 | -288.94 | -288.94 | blbu3 | -286.69 | blu0 |  |
| tt | 1.54 | 1 | -296.72 | -296.72 | blbu3 | -293.52 | blu0 |  |
| tt | 1.58 | 1 | -305.27 | -305.27 | blbu3 | -300.53 | blu0 |  |
| tt | 1.62 | 0 | -123.82 | -123.82 | blbu3 | -122.10 | blu0 |  |
| tt | 1.66 | 0 | -121.58 | -121.58 | blbu3 | -120.04 | blu0 |  |
| tt | 1.70 | 0 | -13.23 | -13.23 | blbu3 | -12.89 | blu4 |  |
| tt | 1.74 | 0 | -13.72 | -13.72 | blu1 | -13.32 | blu0 |  |
| tt | 1.78 | 0 | -14.19 | -14.19 | blu1 | -13.71 | blu4 |  |
| tt | 1.82 | 0 | -14.60 | -14.60 | blbu3 | -14.04 | blu4 |  |
| tt | 1.86 | 0 | -15.02 | -15.02 | blu1 | -14.33 | blu4 |  |
| tt | 1.90 | 0 | -15.43 | -15.43 | blbu3 | -14.61 | blu4 |  |
| tt | 1.94 | 0 | -15.75 | -15.75 | blu1 | -14.68 | blu4 |  |
| tt | 1.98 | 0 | -16.04 | -16.04 | blbu3 | -14.74 | blu4 | inside >= -100 (boost_high) |
| ss_cold | 1.30 | 1 |  |  |  |  |  | failed: voided: the measure t_done found nothing, and other figures rest on it |
| ss_cold | 1.34 | 1 |  |  |  |  |  | failed: voided: the measure t_done found nothing, and other figures rest on it |
| ss_cold | 1.38 | 1 | -291.51 | -291.51 | blbu3 | -290.68 | blu0 |  |
| ss_cold | 1.40 | 1 | -296.20 | -296.20 | blbu3 | -295.30 | blu0 | inside >= -300 and <= -150 (core_boost_low) |
| ss_cold | 1.42 | 1 | -300.82 | -300.82 | blbu3 | -299.86 | blu0 |  |
| ss_cold | 1.46 | 1 | -309.96 | -309.96 | blbu3 | -308.87 | blu0 |  |
| ss_cold | 1.50 | 1 | -319.09 | -319.09 | blbu3 | -317.88 | blu0 |  |
| ss_cold | 1.54 | 1 | -328.22 | -328.22 | blbu3 | -326.75 | blu0 |  |
| ss_cold | 1.58 | 1 | -337.28 | -337.28 | blbu3 | -335.55 | blu0 |  |
| ss_cold | 1.62 | 0 | -144.75 | -144.75 | blbu3 | -143.64 | blu0 |  |
| ss_cold | 1.66 | 0 | -148.14 | -148.14 | blbu3 | -146.90 | blu0 |  |
| ss_cold | 1.70 | 0 | -150.49 | -150.49 | blbu3 | -149.14 | blu0 |  |
| ss_cold | 1.74 | 0 | -148.80 | -148.80 | blbu3 | -147.57 | blu0 |  |
| ss_cold | 1.78 | 0 | -13.02 | -13.02 | blbu3 | -12.86 | blu0 |  |
| ss_cold | 1.82 | 0 | -15.42 | -15.42 | blu1 | -15.12 | blu0 |  |
| ss_cold | 1.86 | 0 | -15.89 | -15.89 | blu1 | -15.54 | blu4 |  |
| ss_cold | 1.90 | 0 | -16.36 | -16.36 | blbu3 | -15.95 | blu0 |  |
| ss_cold | 1.94 | 0 | -16.79 | -16.79 | blu1 | -16.29 | blu0 |  |
| ss_cold | 1.98 | 0 | -17.16 | -17.16 | blu1 | -16.56 | blu4 | inside >= -100 (boost_high) |
| ff_hot | 1.30 | 1 | -215.96 | -217.68 | blbu3 | -215.96 | blu0 |  |
| ff_hot | 1.34 | 1 | -222.62 | -224.99 | blbu3 | -222.62 | blu0 |  |
| ff_hot | 1.38 | 1 | -232.36 | -232.36 | blbu3 | -228.79 | blu0 |  |
| ff_hot | 1.40 | 1 | -236.00 | -236.00 | blbu3 | -231.57 | blu0 | inside >= -300 and <= -150 (core_boost_low) |
| ff_hot | 1.42 | 1 | -239.67 | -239.67 | blbu3 | -234.06 | blu0 |  |
| ff_hot | 1.46 | 1 | -246.91 | -246.91 | blbu3 | -237.68 | blu0 |  |
| ff_hot | 1.50 | 1 | -253.83 | -253.83 | blbu3 | -239.02 | blu0 |  |
| ff_hot | 1.54 | 1 | -261.69 | -261.69 | blbu3 | -238.49 | blu0 |  |
| ff_hot | 1.58 | 1 | -269.16 | -269.16 | blbu3 | -236.06 | blu0 |  |
| ff_hot | 1.62 | 0 | -13.44 | -13.44 | blbu3 | -12.90 | blu0 |  |
| ff_hot | 1.66 | 0 | -13.89 | -13.89 | blbu3 | -13.19 | blu0 |  |
| ff_hot | 1.70 | 0 | -14.32 | -14.32 | blbu3 | -13.47 | blu0 |  |
| ff_hot | 1.74 | 0 | -14.73 | -14.73 | blbu3 | -13.64 | blu0 |  |
| ff_hot | 1.78 | 0 | -15.10 | -15.10 | blbu3 | -13.63 | blu0 |  |
| ff_hot | 1.82 | 0 | -15.40 | -15.40 | blbu3 | -13.61 | blu0 |  |
| ff_hot | 1.86 | 0 | -15.70 | -15.70 | blbu3 | -13.34 | blu0 |  |
| ff_hot | 1.90 | 0 | -15.92 | -15.92 | blbu3 | -12.78 | blu0 |  |
| ff_hot | 1.94 | 0 | -16.14 | -16.14 | blbu3 | -12.02 | blu0 |  |
| ff_hot | 1.98 | 0 | -16.36 | -16.36 | blbu3 | -10.27 | blu0 | inside >= -100 (boost_high) |
| snfp_cold | 1.30 | 1 | -237.73 | -237.73 | blbu3 | -237.10 | blu0 |  |
| snfp_cold | 1.34 | 1 | -245.84 | -245.84 | blbu3 | -245.13 | blu0 |  |
| snfp_cold | 1.38 | 1 | -253.70 | -253.70 | blbu3 | -252.86 | blu0 |  |
| snfp_cold | 1.40 | 1 | -257.71 | -257.71 | blbu3 | -256.79 | blu0 | inside >= -300 and <= -150 (core_boost_low) |
| snfp_cold | 1.42 | 1 | -261.56 | -261.56 | blbu3 | -260.52 | blu0 |  |
| snfp_cold | 1.46 | 1 | -269.29 | -269.29 | blbu3 | -267.96 | blu0 |  |
| snfp_cold | 1.50 | 1 | -277.05 | -277.05 | blbu3 | -275.24 | blu0 |  |
| snfp_cold | 1.54 | 1 | -284.59 | -284.59 | blbu3 | -281.90 | blu0 |  |
| snfp_cold | 1.58 | 1 | -292.06 | -292.06 | blbu3 | -287.85 | blu0 |  |
| snfp_cold | 1.62 | 0 | -122.05 | -122.05 | blbu3 | -120.43 | blu0 |  |
| snfp_cold | 1.66 | 0 | -123.61 | -123.61 | blbu3 | -121.75 | blu0 |  |
| snfp_cold | 1.70 | 0 | -115.03 | -115.03 | blbu3 | -113.77 | blu0 |  |
| snfp_cold | 1.74 | 0 | -13.75 | -13.75 | blbu3 | -13.42 | blu0 |  |
| snfp_cold | 1.78 | 0 | -14.20 | -14.20 | blu1 | -13.80 | blu0 |  |
| snfp_cold | 1.82 | 0 | -14.65 | -14.65 | blbu3 | -14.18 | blu0 |  |
| snfp_cold | 1.86 | 0 | -15.05 | -15.05 | blbu3 | -14.47 | blu4 |  |
| snfp_cold | 1.90 | 0 | -15.44 | -15.44 | blu1 | -14.72 | blu4 |  |
| snfp_cold | 1.94 | 0 | -15.79 | -15.79 | blu1 | -14.82 | blu4 |  |
| snfp_cold | 1.98 | 0 | -16.04 | -16.04 | blu1 | -14.83 | blu4 | inside >= -100 (boost_high) |
| fnsp_hot | 1.30 | 1 | -259.52 | -259.52 | blbu3 | -258.17 | blu0 |  |
| fnsp_hot | 1.34 | 1 | -268.30 | -268.30 | blbu3 | -266.74 | blu0 |  |
| fnsp_hot | 1.38 | 1 | -276.97 | -276.97 | blbu3 | -275.19 | blu0 |  |
| fnsp_hot | 1.40 | 1 | -281.19 | -281.19 | blbu3 | -279.30 | blu0 | inside >= -300 and <= -150 (core_boost_low) |
| fnsp_hot | 1.42 | 1 | -285.54 | -285.54 | blbu3 | -283.46 | blu0 |  |
| fnsp_hot | 1.46 | 1 | -293.92 | -293.92 | blbu3 | -291.47 | blu0 |  |
| fnsp_hot | 1.50 | 1 | -302.37 | -302.37 | blbu3 | -299.31 | blu0 |  |
| fnsp_hot | 1.54 | 1 | -310.88 | -310.88 | blbu3 | -306.88 | blu0 |  |
| fnsp_hot | 1.58 | 1 | -319.20 | -319.20 | blbu3 | -313.71 | blu0 |  |
| fnsp_hot | 1.62 | 0 | -13.13 | -13.13 | blu1 | -12.79 | blu4 |  |
| fnsp_hot | 1.66 | 0 | -13.61 | -13.61 | blu1 | -13.23 | blu0 |  |
| fnsp_hot | 1.70 | 0 | -14.08 | -14.08 | blu1 | -13.62 | blu0 |  |
| fnsp_hot | 1.74 | 0 | -14.54 | -14.54 | blbu3 | -13.99 | blu0 |  |
| fnsp_hot | 1.78 | 0 | -14.97 | -14.97 | blu1 | -14.35 | blu4 |  |
| fnsp_hot | 1.82 | 0 | -15.41 | -15.41 | blbu3 | -14.63 | blu4 |  |
| fnsp_hot | 1.86 | 0 | -15.77 | -15.77 | blu1 | -14.92 | blu4 |  |
| fnsp_hot | 1.90 | 0 | -16.17 | -16.17 | blu1 | -15.11 | blu4 |  |
| fnsp_hot | 1.94 | 0 | -16.42 | -16.42 | blu1 | -15.20 | blu4 |  |
| fnsp_hot | 1.98 | 0 | -16.64 | -16.64 | blbu3 | -15.15 | blu4 | inside >= -100 (boost_high) |


2 of 95 points gave no figure.
