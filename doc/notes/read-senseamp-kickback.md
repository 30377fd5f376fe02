# Sense amplifier: kickback onto the bitlines

## Symptom

In `readcol` at tt and 1.8 V both half-bitlines of the selected column fell by 300 to 400 mV
right after SAE rose, and the sense nodes took longer to separate than the split alone would
suggest.

## Cause

The isolation devices are turned off by the controller, and `ISOUB`/`ISOLB` arrive several gate
delays after SAE. Until then the latch discharges its own sense nodes together with the two
bitlines (about 30 fF each), and the common-mode dip of the latch runs onto the array.

## Fix

Each side of the latch now reaches its bitlines through a second PMOS whose gate is SAE itself,
so the bitlines are cut off as SAE rises, whatever the controller's timing. The series pair slows
the transfer of the split onto the sense nodes at low supply, so the isolation devices were
widened to 1.5 um and the cut devices set to 2.0 um. The cut devices add about 6 fF per column
to SAE.
