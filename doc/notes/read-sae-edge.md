# Sense enable: slow SAE edge at low supply

## Symptom

In `readcol` at ss_cold and 1.40 V (low range) SAE took about 0.4 ns to rise, and SAE to Q was
0.88 ns, twice the wordline to SAE time.

## Cause

SAE carries 16 latch tails, 16 cut-device pairs, 16 output latches and 300 um of met1, about
300 fF in all. The first driver (PMOS 4 um) was sized for half of that, and the latch does not
start to resolve until SAE is well above the tail's threshold.

## Fix

The `replica_sae` output stage is now 20/8 um with a 3/4 um gate in front of it, and the
latch's input pair moved from 2.0/0.5 to 4.0/0.25 um (the same area, so the same offset, with
four times the W/L). Together with the output-latch change, SAE to Q at ss_cold and 1.40 V is
now 0.55 ns.
