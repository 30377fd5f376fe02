# Upper-half reads without their isolation

## Symptom

The first `rw` run at tt and 1.8 V after the precharge lines were split per half read back every
word correctly, but the new sense-node split was 0.13 mV in the reads of words 14 and 15. In
those reads SA and SAB stayed together near VDD while BLU had fallen to 0.4 V, and the latch
resolved only from what reached it after SAE rose.

## Cause

The new NOR that drives PCHBU used `uy1` as the node between its two PMOS devices, a name
already used inside the NAND that drives ISOUB. With HSEL high the 8 um PMOS held the NAND's
stack node at VDD, so ISOUB never fell and the upper half stayed isolated. The old split row,
taken on the half-bitlines, could not see this.

## Fix

The precharge NORs use their own nodes (`pu1`, `pl1`). Lower-half reads, whose NAND was not
touched, were unaffected, and the write energy runs did not exercise the fault.
