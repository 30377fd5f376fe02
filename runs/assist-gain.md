# Write-assist gain at snfp_cold

Extracted write-assist core (the rest schematic), bench `core` with the column-0 accessed cell given a gate offset on its pass gates and pull-ups (both against the write), low range, made by `make assist-gain` (signoff output in `assist-gain.log`). Without the assist, each data slice's Nd is held on and its boost capacitors are tied to VDD in a copy of the extracted core, so the bitline is written to ground by the same devices, with nearly the same wordline pulse. A write counts when the cell flips before its wordline falls and stays flipped. The grid is 0 to 700 mV in 50 mV steps, then 2 bisection steps. One sigma is 25.7 mV, the pass gate's threshold mismatch from a fixed-seed 40-sample run of the `pgvt` bench at snfp_cold.

| core | VDD (V) | largest offset that writes (mV) | in sigma | first failing offset (mV) |
|---|---|---|---|---|
| with assist | 1.30 | 450.0 | 17.54 | 462.5 |
| with assist | 1.40 | 512.5 | 19.97 | 525.0 |
| without assist | 1.30 | 250.0 | 9.74 | 262.5 |
| without assist | 1.40 | 287.5 | 11.20 | 300.0 |


The wordline pulse is set by the replica slice, which keeps its boost capacitors in both copies. Without the data slices' capacitors on PLATE the plate falls sooner, and WDONE with it, so the pulse is a little shorter there. None of the 18 grid points that fail without the assist has flipped by the end of the run, 7.2 ns, so the shorter pulse does not decide a failure.

| core | VDD (V) | shortest pulse (ns) | longest pulse (ns) |
|---|---|---|---|
| with assist | 1.40 | 2.899 | 2.901 |
| with assist | 1.30 | 3.460 | 3.463 |
| without assist | 1.40 | 2.738 | 2.740 |
| without assist | 1.30 | 3.457 | 3.461 |


## Flip time against the offset

| core | VDD (V) | offset (mV) | flip time after WL (ns) |
|---|---|---|---|
| assist | 1.30 | 0.0 | 0.807 |
| assist | 1.30 | 50.0 | 0.838 |
| assist | 1.30 | 100.0 | 0.899 |
| assist | 1.30 | 150.0 | 1.017 |
| assist | 1.30 | 200.0 | 1.235 |
| assist | 1.30 | 250.0 | 2.082 |
| assist | 1.30 | 300.0 | 2.586 |
| assist | 1.30 | 350.0 | 2.643 |
| assist | 1.30 | 400.0 | 2.732 |
| assist | 1.30 | 450.0 | 2.938 |
| assist | 1.30 | 462.5 | no write |
| assist | 1.30 | 475.0 | no write |
| assist | 1.30 | 500.0 | no write |
| assist | 1.30 | 550.0 | no write |
| assist | 1.30 | 600.0 | no write |
| assist | 1.30 | 650.0 | no write |
| assist | 1.30 | 700.0 | no write |
| assist | 1.40 | 0.0 | 0.538 |
| assist | 1.40 | 50.0 | 0.568 |
| assist | 1.40 | 100.0 | 0.615 |
| assist | 1.40 | 150.0 | 0.687 |
| assist | 1.40 | 200.0 | 0.799 |
| assist | 1.40 | 250.0 | 1.005 |
| assist | 1.40 | 300.0 | 1.928 |
| assist | 1.40 | 350.0 | 1.965 |
| assist | 1.40 | 400.0 | 2.008 |
| assist | 1.40 | 450.0 | 2.069 |
| assist | 1.40 | 500.0 | 2.182 |
| assist | 1.40 | 512.5 | 2.246 |
| assist | 1.40 | 525.0 | no write |
| assist | 1.40 | 550.0 | no write |
| assist | 1.40 | 600.0 | no write |
| assist | 1.40 | 650.0 | no write |
| assist | 1.40 | 700.0 | no write |
| noassist | 1.30 | 0.0 | 0.807 |
| noassist | 1.30 | 50.0 | 0.838 |
| noassist | 1.30 | 100.0 | 0.900 |
| noassist | 1.30 | 150.0 | 1.017 |
| noassist | 1.30 | 200.0 | 1.236 |
| noassist | 1.30 | 250.0 | 2.013 |
| noassist | 1.30 | 262.5 | no write |
| noassist | 1.30 | 275.0 | no write |
| noassist | 1.30 | 300.0 | no write |
| noassist | 1.30 | 350.0 | no write |
| noassist | 1.30 | 400.0 | no write |
| noassist | 1.30 | 450.0 | no write |
| noassist | 1.30 | 500.0 | no write |
| noassist | 1.30 | 550.0 | no write |
| noassist | 1.30 | 600.0 | no write |
| noassist | 1.30 | 650.0 | no write |
| noassist | 1.30 | 700.0 | no write |
| noassist | 1.40 | 0.0 | 0.538 |
| noassist | 1.40 | 50.0 | 0.568 |
| noassist | 1.40 | 100.0 | 0.615 |
| noassist | 1.40 | 150.0 | 0.687 |
| noassist | 1.40 | 200.0 | 0.800 |
| noassist | 1.40 | 250.0 | 1.006 |
| noassist | 1.40 | 275.0 | 1.241 |
| noassist | 1.40 | 287.5 | 1.581 |
| noassist | 1.40 | 300.0 | no write |
| noassist | 1.40 | 350.0 | no write |
| noassist | 1.40 | 400.0 | no write |
| noassist | 1.40 | 450.0 | no write |
| noassist | 1.40 | 500.0 | no write |
| noassist | 1.40 | 550.0 | no write |
| noassist | 1.40 | 600.0 | no write |
| noassist | 1.40 | 650.0 | no write |
| noassist | 1.40 | 700.0 | no write |

