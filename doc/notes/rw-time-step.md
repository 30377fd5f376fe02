# Whole-macro access time: late by the 100 ps time step

## Symptom

The real-number model's access time matched the sum of its two calibration blocks (CLK to
wordline in the model bench's control deck, wordline to Q in `readcol`) within 0.02 ns, but read
0.09 to 0.18 ns below the `rw` bench's figure at every corner of the CI run of 37f0c43 (1.70
against 1.82 ns at tt and 1.62 V).

## What was run

A copy of the `rw` deck of the clean-clone CI run of 6bd7e40 (its figures are those of 37f0c43)
at tt and 1.62 V, saving the controller's inner nodes, beside the model bench's control deck at
the same point. The clock buffer and the cycle flop agreed within about 10 ps. From the flop's
output on, every edge of `rw` came later, by 0.07 ns at the wordline and by 0.12 ns at Q. Besides
some loads on the precharge and isolation lines, the decks differ in the transient's largest
step: `rw` runs `.tran 10p {tstop} 0 100p uic`, while the control deck and `readcol` give none,
so ngspice limits it to their 10 ps and 5 ps print step. The control deck run again with a 100 ps
largest step put its wordline at 1.219 ns, where `rw` has it (1.216 to 1.224 ns), and with 20 ps
it stayed at 1.149 ns, as with none. The step accounts for the gap.

## Cause

With steps of up to 100 ps, chosen for run time (`benches-run-time.md`), ngspice's
truncation-error control accepts longer steps through each edge, and in these decks every edge
of the controller's delay chains lands a little later than with 10 ps; the error adds up along
the path. It is a property of the bench, not of the circuit.

## What it gives

`make access-step` (`runs/access-step.md`) runs copies of the `rw` deck with only the largest
step changed, at every corner in both ranges. At tt and 1.62 V the slowest read takes 1.823 ns
at 100 ps, 1.751 ns at 50 ps, 1.712 ns at 20 ps and 1.705 ns at 10 ps. Over the five corners and
both ranges the 100 ps figure is 0.07 to 0.15 ns above the 20 ps one, and the model (fitted on
the blocks with 5 and 10 ps steps) sits 0.01 to 0.03 ns below the 20 ps figure at 1.62 V and 0.03
to 0.06 ns below it at 1.40 V.

## Decision

The sign-off benches keep 100 ps. The error makes every access figure late, never early, so the
locked access rows (4.0 ns at 1.62 V, 9.0 ns at 1.40 V) are judged on the safe side, and a 20 ps
step takes about 2.5 times as long per run, on top of the `rw` bench's 48 CPU-minutes in CI. The
datasheet quotes both figures, and the model is compared with the 20 ps runs. The minimum periods
of `runs/min-period.md` and the edges of `runs/write-cycle.md` come from the same 100 ps deck and
are late in the same way.
