# wmargin in the nominal range at snfp_cold

Schematic, bench wmargin at snfp_cold (process fs, 0 C) with RANGE low, 40 fixed-seed mismatch
samples at each supply, made by `make wmargin-nominal` (log in `wmargin-nominal.log`). The figure
is the share of the wordline pulse left when the slowest of the 16 cells flips.

| VDD | samples | slowest cell, worst sample | sigma | without mismatch |
|---|---|---|---|---|
| 1.62 V | 40 | 90.43 % | 0.46 % | 92.33 % |
| 1.98 V | 40 | 90.18 % | 0.36 % | 91.42 % |
