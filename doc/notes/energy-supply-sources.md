# Energy deck with a 0 V source per block: twice the Newton iterations

## Symptom

The copy of the `energy` deck that `meas/energy_ledger.py` writes, with every block of
`sram16x16` on its own supply net and one 0 V source per block group (twelve sources), ran about
1.5 times as long as the deck itself on the extracted core at tt and 1.8 V, and its `e_read_pj`
came out 0.7 % lower (7.310 against 7.359 pJ) while `e_write_pj` agreed to five digits.

## What was run

The `run.sp` that signoff wrote for each case, run again by ngspice with `rusage all` appended,
one at a time, on the shared machine (so the times are only a guide):

| deck | Newton iterations | time points | analysis time (s) | e_write_pj | e_read_pj |
|---|---|---|---|---|---|
| `energy` as committed | 2294 | 531 | 47.4 | 17.0022 | 7.3589 |
| twelve group sources, the deck's own saves | 4374 | 531 | 86.6 | 17.0021 | 7.3101 |
| twelve group sources, the ledger's 700 saved waves | 4374 | 531 | 86.0 | 17.0021 | 7.3101 |
| one source for all the blocks | 2294 | 531 | 41.7 | 17.0022 | 7.3589 |
| twelve group sources, `.option abstol=1e-10` | 2308 | 531 | 45.5 | 17.0029 | 7.3594 |

The saved waves cost nothing, and the time points are the same in every case. The extra time is
all in Newton iterations per time point, and it comes with the number of sources, not with
splitting the supply node.

## Cause

ngspice's convergence test takes every branch current of a voltage source as an unknown, with a
tolerance of reltol times the current plus abstol (1 pA by default). The sources of the idle
blocks (output latches, replica SAE, decoder, sense amplifiers in a write) carry a few nA, and
their current is a small difference of the large capacitive companion currents of the block's
devices. The last micro-volts of Newton's updates still move it by more than 1 pA, so these
branches, not the node voltages, decide when a time point has converged. A copy with a source
per instance (about 130 sources) would add many more such branches, which is the likely reason
why the block-split copy of attempt 4 in `energy-write.md` never finished; that copy was not kept,
so it was not run again.

## Fix

The ledger's copy sets `.option abstol=1e-10`, 100 pA, still far below any block current that the
ledger reports. With it the twelve-source deck takes as many iterations as the committed deck,
and both of its figures agree with the committed deck's within 0.01 %. The committed benches keep
ngspice's default.
