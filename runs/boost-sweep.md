# Core bench boost against VDD

Extracted write-assist core (the rest schematic), bench `core`, every written bitline of the boosted write, from `make boost-sweep` (signoff output in `boost-sweep.log`). RANGE is high (lowrange = 1) up to 1.58 V and low from 1.62 V. The worst figure is the extreme nearest to the range's bound, which is -300 to -150 mV in the low range and -100 mV in the nominal range. The window is judged only where a row sets it.

| corner | VDD (V) | lowrange | worst (mV) | deepest (mV) | column | shallowest (mV) | column | window |
|---|---|---|---|---|---|---|---|---|
| tt | 1.30 | 1 | -218.43 | -220.00 | blu5 | -218.43 | blu0 |  |
| tt | 1.34 | 1 | -226.44 | -226.44 | blu5 | -224.85 | blu0 |  |
| tt | 1.38 | 1 | -232.87 | -232.87 | blu5 | -231.27 | blu0 |  |
| tt | 1.40 | 1 | -235.90 | -235.90 | blu5 | -234.29 | blu0 | inside >= -300 and <= -150 (core_boost_low) |
| tt | 1.42 | 1 | -239.06 | -239.06 | blu5 | -237.45 | blu0 |  |
| tt | 1.46 | 1 | -244.97 | -244.97 | blu5 | -243.36 | blu0 |  |
| tt | 1.50 | 1 | -251.22 | -251.22 | blu5 | -249.61 | blu0 |  |
| tt | 1.54 | 1 | -257.18 | -257.18 | blu5 | -255.57 | blu0 |  |
| tt | 1.58 | 1 | -262.97 | -262.97 | blu5 | -261.37 | blu0 |  |
| tt | 1.62 | 0 | -140.87 | -140.87 | blu5 | -140.16 | blu0 |  |
| tt | 1.66 | 0 | -145.91 | -145.91 | blu5 | -145.17 | blbu3 |  |
| tt | 1.70 | 0 | -13.68 | -13.68 | blu1 | -13.62 | blu0 |  |
| tt | 1.74 | 0 | -14.10 | -14.10 | blbu3 | -14.03 | blu0 |  |
| tt | 1.78 | 0 | -14.54 | -14.54 | blbu3 | -14.47 | blu0 |  |
| tt | 1.82 | 0 | -14.94 | -14.94 | blu1 | -14.87 | blu0 |  |
| tt | 1.86 | 0 | -15.37 | -15.37 | blbu3 | -15.30 | blu0 |  |
| tt | 1.90 | 0 | -15.79 | -15.79 | blbu3 | -15.71 | blu0 |  |
| tt | 1.94 | 0 | -16.19 | -16.19 | blu1 | -16.12 | blu0 |  |
| tt | 1.98 | 0 | -16.57 | -16.57 | blu1 | -16.49 | blu0 | inside >= -100 (boost_high) |
| ss_cold | 1.30 | 1 |  |  |  |  |  | failed: voided: the measure t_done found nothing, and other figures rest on it |
| ss_cold | 1.34 | 1 |  |  |  |  |  | failed: voided: the measure t_done found nothing, and other figures rest on it |
| ss_cold | 1.38 | 1 | -251.79 | -251.79 | blu5 | -250.28 | blu0 |  |
| ss_cold | 1.40 | 1 | -255.39 | -255.39 | blu5 | -253.87 | blu0 | inside >= -300 and <= -150 (core_boost_low) |
| ss_cold | 1.42 | 1 | -258.90 | -258.90 | blu5 | -257.37 | blu0 |  |
| ss_cold | 1.46 | 1 | -265.79 | -265.79 | blu5 | -264.25 | blu0 |  |
| ss_cold | 1.50 | 1 | -272.56 | -272.56 | blu5 | -271.00 | blu0 |  |
| ss_cold | 1.54 | 1 | -279.20 | -279.20 | blu5 | -277.63 | blu0 |  |
| ss_cold | 1.58 | 1 | -285.61 | -285.61 | blu5 | -284.03 | blu0 |  |
| ss_cold | 1.62 | 0 | -156.03 | -156.03 | blu5 | -155.28 | blu0 |  |
| ss_cold | 1.66 | 0 | -158.37 | -158.37 | blu5 | -157.64 | blu0 |  |
| ss_cold | 1.70 | 0 | -163.27 | -163.27 | blu5 | -162.55 | blbu3 |  |
| ss_cold | 1.74 | 0 | -166.49 | -166.49 | blu5 | -165.73 | blbu3 |  |
| ss_cold | 1.78 | 0 | -14.82 | -14.82 | blu1 | -14.79 | blu0 |  |
| ss_cold | 1.82 | 0 | -15.76 | -15.76 | blu1 | -15.70 | blu0 |  |
| ss_cold | 1.86 | 0 | -16.22 | -16.22 | blu1 | -16.16 | blu0 |  |
| ss_cold | 1.90 | 0 | -16.68 | -16.68 | blu1 | -16.62 | blu0 |  |
| ss_cold | 1.94 | 0 | -17.15 | -17.15 | blu1 | -17.09 | blu0 |  |
| ss_cold | 1.98 | 0 | -17.59 | -17.59 | blu1 | -17.52 | blu0 | inside >= -100 (boost_high) |
| ff_hot | 1.30 | 1 | -202.28 | -203.98 | blu5 | -202.28 | blu0 |  |
| ff_hot | 1.34 | 1 | -207.96 | -209.65 | blu5 | -207.96 | blu0 |  |
| ff_hot | 1.38 | 1 | -213.51 | -215.20 | blu5 | -213.51 | blu0 |  |
| ff_hot | 1.40 | 1 | -216.14 | -217.83 | blu5 | -216.14 | blu0 | inside >= -300 and <= -150 (core_boost_low) |
| ff_hot | 1.42 | 1 | -218.95 | -220.63 | blu5 | -218.95 | blu0 |  |
| ff_hot | 1.46 | 1 | -226.01 | -226.01 | blu5 | -224.32 | blu0 |  |
| ff_hot | 1.50 | 1 | -231.23 | -231.23 | blu5 | -229.55 | blu0 |  |
| ff_hot | 1.54 | 1 | -236.64 | -236.64 | blu5 | -234.96 | blu0 |  |
| ff_hot | 1.58 | 1 | -241.79 | -241.79 | blu5 | -240.09 | blu0 |  |
| ff_hot | 1.62 | 0 | -12.70 | -12.70 | blbu3 | -12.62 | blu0 |  |
| ff_hot | 1.66 | 0 | -13.07 | -13.07 | blbu3 | -12.99 | blu0 |  |
| ff_hot | 1.70 | 0 | -13.44 | -13.44 | blbu3 | -13.36 | blu0 |  |
| ff_hot | 1.74 | 0 | -13.83 | -13.83 | blbu15 | -13.74 | blu0 |  |
| ff_hot | 1.78 | 0 | -14.19 | -14.19 | blbu3 | -14.10 | blu0 |  |
| ff_hot | 1.82 | 0 | -14.57 | -14.57 | blbu3 | -14.47 | blu0 |  |
| ff_hot | 1.86 | 0 | -14.92 | -14.92 | blbu3 | -14.83 | blu0 |  |
| ff_hot | 1.90 | 0 | -15.28 | -15.28 | blbu3 | -15.18 | blu0 |  |
| ff_hot | 1.94 | 0 | -15.63 | -15.63 | blbu3 | -15.53 | blu0 |  |
| ff_hot | 1.98 | 0 | -15.98 | -15.98 | blbu3 | -15.88 | blu0 | inside >= -100 (boost_high) |
| snfp_cold | 1.30 | 1 | -215.19 | -216.60 | blu5 | -215.19 | blu0 |  |
| snfp_cold | 1.34 | 1 | -221.84 | -223.25 | blu5 | -221.84 | blu0 |  |
| snfp_cold | 1.38 | 1 | -229.75 | -229.75 | blu5 | -228.33 | blu0 |  |
| snfp_cold | 1.40 | 1 | -232.86 | -232.86 | blu5 | -231.44 | blu0 | inside >= -300 and <= -150 (core_boost_low) |
| snfp_cold | 1.42 | 1 | -235.91 | -235.91 | blu5 | -234.49 | blu0 |  |
| snfp_cold | 1.46 | 1 | -242.05 | -242.05 | blu5 | -240.64 | blu0 |  |
| snfp_cold | 1.50 | 1 | -248.04 | -248.04 | blu5 | -246.65 | blu0 |  |
| snfp_cold | 1.54 | 1 | -253.90 | -253.90 | blu5 | -252.52 | blu0 |  |
| snfp_cold | 1.58 | 1 | -259.65 | -259.65 | blu5 | -258.28 | blu0 |  |
| snfp_cold | 1.62 | 0 | -137.78 | -137.78 | blu5 | -137.07 | blbu3 |  |
| snfp_cold | 1.66 | 0 | -141.82 | -141.82 | blu5 | -141.11 | blbu3 |  |
| snfp_cold | 1.70 | 0 | -145.17 | -145.17 | blu5 | -144.47 | blbu3 |  |
| snfp_cold | 1.74 | 0 | -14.14 | -14.14 | blbu3 | -14.07 | blu0 |  |
| snfp_cold | 1.78 | 0 | -14.57 | -14.57 | blbu3 | -14.50 | blu0 |  |
| snfp_cold | 1.82 | 0 | -14.98 | -14.98 | blbu3 | -14.91 | blu0 |  |
| snfp_cold | 1.86 | 0 | -15.40 | -15.40 | blbu15 | -15.32 | blu0 |  |
| snfp_cold | 1.90 | 0 | -15.79 | -15.79 | blbu3 | -15.72 | blu0 |  |
| snfp_cold | 1.94 | 0 | -16.20 | -16.20 | blu1 | -16.13 | blu0 |  |
| snfp_cold | 1.98 | 0 | -16.61 | -16.61 | blu1 | -16.53 | blu0 | inside >= -100 (boost_high) |
| fnsp_hot | 1.30 | 1 | -222.59 | -224.46 | blu5 | -222.59 | blu0 |  |
| fnsp_hot | 1.34 | 1 | -230.90 | -230.90 | blu5 | -229.01 | blu0 |  |
| fnsp_hot | 1.38 | 1 | -237.20 | -237.20 | blu5 | -235.29 | blu0 |  |
| fnsp_hot | 1.40 | 1 | -240.31 | -240.31 | blu5 | -238.38 | blu0 | inside >= -300 and <= -150 (core_boost_low) |
| fnsp_hot | 1.42 | 1 | -243.33 | -243.33 | blu5 | -241.40 | blu0 |  |
| fnsp_hot | 1.46 | 1 | -249.67 | -249.67 | blu5 | -247.69 | blu0 |  |
| fnsp_hot | 1.50 | 1 | -255.63 | -255.63 | blu5 | -253.65 | blu0 |  |
| fnsp_hot | 1.54 | 1 | -261.63 | -261.63 | blu5 | -259.61 | blu0 |  |
| fnsp_hot | 1.58 | 1 | -267.46 | -267.46 | blu5 | -265.42 | blu0 |  |
| fnsp_hot | 1.62 | 0 | -13.59 | -13.59 | blbu3 | -13.52 | blu0 |  |
| fnsp_hot | 1.66 | 0 | -14.04 | -14.04 | blbu3 | -13.97 | blu0 |  |
| fnsp_hot | 1.70 | 0 | -14.47 | -14.47 | blu1 | -14.40 | blu0 |  |
| fnsp_hot | 1.74 | 0 | -14.91 | -14.91 | blbu3 | -14.83 | blu0 |  |
| fnsp_hot | 1.78 | 0 | -15.34 | -15.34 | blu1 | -15.27 | blu0 |  |
| fnsp_hot | 1.82 | 0 | -15.77 | -15.77 | blu1 | -15.70 | blu0 |  |
| fnsp_hot | 1.86 | 0 | -16.21 | -16.21 | blu1 | -16.13 | blu0 |  |
| fnsp_hot | 1.90 | 0 | -16.65 | -16.65 | blbu3 | -16.56 | blu0 |  |
| fnsp_hot | 1.94 | 0 | -17.07 | -17.07 | blu1 | -16.99 | blu0 |  |
| fnsp_hot | 1.98 | 0 | -17.50 | -17.50 | blbu3 | -17.41 | blu0 | inside >= -100 (boost_high) |


2 of 95 points gave no figure.
