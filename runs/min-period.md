# Shortest clock period of the rw bench

Extracted write-assist core (the rest schematic), bench `rw` with its `tck` changed on a copy of the deck, from `make min-period` (signoff output in `min-period.log`). Each condition is bisected over 5 trials. A trial passes with 0 errors, and a trial that gave no figure counts as failed. The access time is the slowest read of the trial.

| condition | searched (ns) | trials | shortest pass (ns) | longest fail (ns) | resolution (ns) |
|---|---|---|---|---|---|
| tt, 1.80 V, lowrange=0 | 3 to 7 | 5 | 4.375 | 4.25 | 0.125 |
| ss_cold, 1.62 V, lowrange=0 | 4 to 8 | 5 | 6.125 | 6 | 0.125 |
| ss_cold, 1.40 V, lowrange=1 | 6 to 12 | 5 | 7.688 | 7.5 | 0.188 |


## Trials

| condition | tck (ns) | errors | t_access (ns) | result | problem |
|---|---|---|---|---|---|
| tt, 1.80 V, lowrange=0 | 5.000 | 0 | 1.495 | pass |  |
| tt, 1.80 V, lowrange=0 | 4.000 | 32 | 3.57 | fail |  |
| tt, 1.80 V, lowrange=0 | 4.500 | 0 | 1.51 | pass |  |
| tt, 1.80 V, lowrange=0 | 4.250 | 32 | 3.82 | fail |  |
| tt, 1.80 V, lowrange=0 | 4.375 | 0 | 1.506 | pass |  |
| ss_cold, 1.62 V, lowrange=0 | 6.000 | 1 | 2.233 | fail |  |
| ss_cold, 1.62 V, lowrange=0 | 7.000 | 0 | 2.231 | pass |  |
| ss_cold, 1.62 V, lowrange=0 | 6.500 | 0 | 2.239 | pass |  |
| ss_cold, 1.62 V, lowrange=0 | 6.250 | 0 | 2.239 | pass |  |
| ss_cold, 1.62 V, lowrange=0 | 6.125 | 0 | 2.233 | pass |  |
| ss_cold, 1.40 V, lowrange=1 | 9.000 | 0 | 3.309 | pass |  |
| ss_cold, 1.40 V, lowrange=1 | 7.500 | 32 | 6.983 | fail |  |
| ss_cold, 1.40 V, lowrange=1 | 8.250 | 0 | 3.318 | pass |  |
| ss_cold, 1.40 V, lowrange=1 | 7.875 | 0 | 3.321 | pass |  |
| ss_cold, 1.40 V, lowrange=1 | 7.688 | 0 | 3.317 | pass |  |
