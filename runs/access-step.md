# Access time against the largest time step

Extracted write-assist core (the rest schematic), bench `rw` on copies of its deck that change only the largest step of `.tran` (the sign-off deck uses 100p), from `make access-step` (signoff output in `access-step.log`). The access time is the slowest read of the run, CLK to Q at half the supply. 'Against the finest' is the difference from the finest step run at the same condition. The wall time is that of the point's signoff sim call, one ngspice run on one core with other points running beside it.

| condition | largest step (ps) | t_access (ns) | errors | against the finest (ns) | wall time (s) | problem |
|---|---|---|---|---|---|---|
| tt, 1.62 V, lowrange=0 | 100 | 1.823 | 0 | +0.118 | 146 |  |
| tt, 1.62 V, lowrange=0 | 50 | 1.751 | 0 | +0.046 | 186 |  |
| tt, 1.62 V, lowrange=0 | 20 | 1.712 | 0 | +0.007 | 346 |  |
| tt, 1.62 V, lowrange=0 | 10 | 1.705 | 0 | +0.000 | 640 |  |
| tt, 1.40 V, lowrange=1 | 100 | 2.534 | 0 | +0.115 | 168 |  |
| tt, 1.40 V, lowrange=1 | 20 | 2.419 | 0 | +0.000 | 481 |  |
| ss_cold, 1.62 V, lowrange=0 | 100 | 2.229 | 0 | +0.140 | 153 |  |
| ss_cold, 1.62 V, lowrange=0 | 20 | 2.089 | 0 | +0.000 | 381 |  |
| ss_cold, 1.40 V, lowrange=1 | 100 | 3.283 | 0 | +0.116 | 175 |  |
| ss_cold, 1.40 V, lowrange=1 | 20 | 3.167 | 0 | +0.000 | 474 |  |
| ff_hot, 1.62 V, lowrange=0 | 100 | 1.508 | 0 | +0.071 | 136 |  |
| ff_hot, 1.62 V, lowrange=0 | 20 | 1.437 | 0 | +0.000 | 382 |  |
| ff_hot, 1.40 V, lowrange=1 | 100 | 2.03 | 0 | +0.136 | 166 |  |
| ff_hot, 1.40 V, lowrange=1 | 20 | 1.893 | 0 | +0.000 | 531 |  |
| snfp_cold, 1.62 V, lowrange=0 | 100 | 1.846 | 0 | +0.120 | 156 |  |
| snfp_cold, 1.62 V, lowrange=0 | 20 | 1.727 | 0 | +0.000 | 366 |  |
| snfp_cold, 1.40 V, lowrange=1 | 100 | 2.63 | 0 | +0.147 | 165 |  |
| snfp_cold, 1.40 V, lowrange=1 | 20 | 2.482 | 0 | +0.000 | 519 |  |
| fnsp_hot, 1.62 V, lowrange=0 | 100 | 1.782 | 0 | +0.098 | 148 |  |
| fnsp_hot, 1.62 V, lowrange=0 | 20 | 1.685 | 0 | +0.000 | 334 |  |
| fnsp_hot, 1.40 V, lowrange=1 | 100 | 2.404 | 0 | +0.105 | 168 |  |
| fnsp_hot, 1.40 V, lowrange=1 | 20 | 2.299 | 0 | +0.000 | 473 |  |
