# Output latch: slow falling Q

## Symptom

In the first version of `outlatch` the read of a 0 took twice as long from SAE to Q as the read
of a 1. In `readcol` at tt and 1.8 V, SAE to Q was 0.25 ns for Q rising and 0.51 ns for Q
falling.

## Cause

Q is driven from the latch node `mb`. A read of a 1 pulls `mb` low directly through the set
stack, but a read of a 0 pulled the other node `m` low and left `mb` to be raised by the latch's
own pull-up. That pull-up had been made weak (0.42/0.3) so that the stacks would win easily, so
the falling edge of Q waited on it.

## Fix

Each latch node is now pulled both ways while SAE is high. The NMOS stacks (SAE and the
inverted sense node) pull one node down, and PMOS stacks (the sense node itself and a local
inverted SAE) pull the other node up, so neither edge of Q waits on the latch feedback. The
latch inverters are ordinary strength (PMOS 0.84/0.15) and only hold the state. At ss_cold and
1.40 V, `t_sae_q_ns` went from 0.65 to 0.55 ns.
