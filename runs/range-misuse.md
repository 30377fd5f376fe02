# Core bench boost against VDD

Extracted write-assist core (the rest schematic), bench `core`, every written bitline of the boosted write, from `make range-misuse` (signoff output in `range-misuse.log`). RANGE is high (lowrange = 1) from 1.62 to 1.98 V. The worst figure is the extreme nearest to the range's bound, which is -300 to -150 mV in the low range and -100 mV in the nominal range. The window is judged only where a row sets it.

| corner | VDD (V) | lowrange | worst (mV) | deepest (mV) | column | shallowest (mV) | column | window |
|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | 1 | -268.65 | -268.65 | blu5 | -267.05 | blu0 |  |
| tt | 1.70 | 1 | -280.00 | -280.00 | blu5 | -278.39 | blu0 |  |
| tt | 1.80 | 1 | -293.48 | -293.48 | blu5 | -291.84 | blu0 |  |
| tt | 1.90 | 1 | -307.26 | -307.26 | blu5 | -305.51 | blu0 |  |
| tt | 1.98 | 1 | -317.97 | -317.97 | blu5 | -316.12 | blu0 |  |
| ss_cold | 1.62 | 1 | -291.93 | -291.93 | blu5 | -290.35 | blu0 |  |
| ss_cold | 1.70 | 1 | -304.75 | -304.75 | blu5 | -303.18 | blu0 |  |
| ss_cold | 1.80 | 1 | -320.00 | -320.00 | blu5 | -318.43 | blu0 |  |
| ss_cold | 1.90 | 1 | -334.72 | -334.72 | blu5 | -333.12 | blu0 |  |
| ss_cold | 1.98 | 1 | -346.39 | -346.39 | blu5 | -344.70 | blu0 |  |
| ff_hot | 1.62 | 1 | -246.85 | -246.85 | blu5 | -245.15 | blu0 |  |
| ff_hot | 1.70 | 1 | -256.91 | -256.91 | blu5 | -255.15 | blu0 |  |
| ff_hot | 1.80 | 1 | -269.29 | -269.29 | blu5 | -267.39 | blu0 |  |
| ff_hot | 1.90 | 1 | -281.77 | -281.77 | blu5 | -279.67 | blu0 |  |
| ff_hot | 1.98 | 1 | -291.29 | -291.29 | blu5 | -288.99 | blu0 |  |
| snfp_cold | 1.62 | 1 | -265.27 | -265.27 | blu5 | -263.91 | blu0 |  |
| snfp_cold | 1.70 | 1 | -276.40 | -276.40 | blu5 | -275.04 | blu0 |  |
| snfp_cold | 1.80 | 1 | -289.87 | -289.87 | blu5 | -288.43 | blu0 |  |
| snfp_cold | 1.90 | 1 | -303.26 | -303.26 | blu5 | -301.72 | blu0 |  |
| snfp_cold | 1.98 | 1 | -313.82 | -313.82 | blu5 | -312.18 | blu0 |  |
| fnsp_hot | 1.62 | 1 | -273.22 | -273.22 | blu5 | -271.14 | blu0 |  |
| fnsp_hot | 1.70 | 1 | -284.54 | -284.54 | blu5 | -282.41 | blu0 |  |
| fnsp_hot | 1.80 | 1 | -298.47 | -298.47 | blu5 | -296.26 | blu0 |  |
| fnsp_hot | 1.90 | 1 | -312.16 | -312.16 | blu5 | -309.77 | blu0 |  |
| fnsp_hot | 1.98 | 1 | -322.86 | -322.86 | blu5 | -320.28 | blu0 |  |
