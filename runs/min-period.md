# Shortest clock period of the rw bench

Extracted write-assist core (the rest schematic), bench `rw` with its `tck` changed on a copy of the deck, from `make min-period` (signoff output in `min-period.log`). Each condition is bisected over 5 trials. A trial passes with 0 errors, and a trial that gave no figure counts as failed. The access time is the slowest read of the trial.

| condition | searched (ns) | trials | shortest pass (ns) | longest fail (ns) | resolution (ns) |
|---|---|---|---|---|---|
| tt, 1.80 V, lowrange=0 | 4 to 8 | 5 | 5.750 | 5.625 | 0.125 |
| ss_cold, 1.62 V, lowrange=0 | 6 to 10 | 5 | 7.875 | 7.75 | 0.125 |
| ss_cold, 1.40 V, lowrange=1 | 6 to 12 | 5 | 9.375 | 9.188 | 0.188 |


## Trials

| condition | tck (ns) | errors | t_access (ns) | result | problem |
|---|---|---|---|---|---|
| tt, 1.80 V, lowrange=0 | 6.000 | 0 | 1.474 | pass |  |
| tt, 1.80 V, lowrange=0 | 5.000 | 16 | 4.57 | fail |  |
| tt, 1.80 V, lowrange=0 | 5.500 | 32 | 5.07 | fail |  |
| tt, 1.80 V, lowrange=0 | 5.750 | 0 | 1.479 | pass |  |
| tt, 1.80 V, lowrange=0 | 5.625 | 32 | 5.2 | fail |  |
| ss_cold, 1.62 V, lowrange=0 | 8.000 | 0 | 2.229 | pass |  |
| ss_cold, 1.62 V, lowrange=0 | 7.000 | 96 | 7.002 | fail |  |
| ss_cold, 1.62 V, lowrange=0 | 7.500 | 32 | 7.031 | fail |  |
| ss_cold, 1.62 V, lowrange=0 | 7.750 | 32 | 7.279 | fail |  |
| ss_cold, 1.62 V, lowrange=0 | 7.875 | 0 | 2.219 | pass |  |
| ss_cold, 1.40 V, lowrange=1 | 9.000 | 96 | 9.003 | fail |  |
| ss_cold, 1.40 V, lowrange=1 | 10.500 | 0 | 3.3 | pass |  |
| ss_cold, 1.40 V, lowrange=1 | 9.750 | 0 | 3.3 | pass |  |
| ss_cold, 1.40 V, lowrange=1 | 9.375 | 0 | 3.3 | pass |  |
| ss_cold, 1.40 V, lowrange=1 | 9.188 | 48 | 9.188 | fail |  |
