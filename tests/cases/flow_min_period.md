# Shortest clock period of the rw bench

| condition | searched (ns) | trials | shortest pass (ns) | longest fail (ns) | resolution (ns) |
|---|---|---|---|---|---|
| tt, 1.80 V, lowrange=0 | 2 to 8 | 5 | 3.688 | 3.5 | 0.188 |
| ss_cold, 1.62 V, lowrange=0 | 2 to 8 | 5 | 5.562 | 5.375 | 0.188 |

## Trials

| condition | tck (ns) | errors | t_access (ns) | result | problem |
|---|---|---|---|---|---|
| tt, 1.80 V, lowrange=0 | 3.000 | 96 | 3.0 | fail |  |
