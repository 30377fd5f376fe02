# Shortest clock period of the rw bench

Schematic, bench `rw` with its `tck` changed on a copy of the deck, from `make min-period` (signoff output in `min-period.log`). Each condition is bisected over 5 trials. A trial passes with 0 errors, and a trial that gave no figure counts as failed. The access time is the slowest read of the trial.

| condition | searched (ns) | trials | shortest pass (ns) | longest fail (ns) | resolution (ns) |
|---|---|---|---|---|---|
| tt, 1.80 V, lowrange=0 | 2 to 8 | 5 | 3.688 | 3.5 | 0.188 |
| ss_cold, 1.62 V, lowrange=0 | 2 to 8 | 5 | 5.562 | 5.375 | 0.188 |
| ss_cold, 1.40 V, lowrange=1 | 4 to 12 | 5 | 8.750 | 8.5 | 0.250 |


## Trials

| condition | tck (ns) | errors | t_access (ns) | result | problem |
|---|---|---|---|---|---|
| tt, 1.80 V, lowrange=0 | 5.000 | 0 | 1.481 | pass |  |
| tt, 1.80 V, lowrange=0 | 3.500 | 96 | 3.499 | fail |  |
| tt, 1.80 V, lowrange=0 | 4.250 | 0 | 1.485 | pass |  |
| tt, 1.80 V, lowrange=0 | 3.875 | 0 | 1.48 | pass |  |
| tt, 1.80 V, lowrange=0 | 3.688 | 0 | 1.479 | pass |  |
| ss_cold, 1.62 V, lowrange=0 | 5.000 | 96 | 5.002 | fail |  |
| ss_cold, 1.62 V, lowrange=0 | 6.500 | 0 | 2.218 | pass |  |
| ss_cold, 1.62 V, lowrange=0 | 5.750 | 0 | 2.225 | pass |  |
| ss_cold, 1.62 V, lowrange=0 | 5.375 | 96 | 5.375 | fail |  |
| ss_cold, 1.62 V, lowrange=0 | 5.562 | 0 | 2.218 | pass |  |
| ss_cold, 1.40 V, lowrange=1 | 8.000 | 96 | 8.003 | fail |  |
| ss_cold, 1.40 V, lowrange=1 | 10.000 | 0 | 3.301 | pass |  |
| ss_cold, 1.40 V, lowrange=1 | 9.000 | 0 | 3.3 | pass |  |
| ss_cold, 1.40 V, lowrange=1 | 8.500 | 112 | 8.502 | fail |  |
| ss_cold, 1.40 V, lowrange=1 | 8.750 | 0 | 3.3 | pass |  |
