# Selected gates let go late after WE

## Symptom

At the end of a write the selected segment gate (gsu or gsl) falls 0.74 ns after WE and the selected
bit-switch gate (gbt or gbc) 1.0 to 1.05 ns after WE, while the precharge lines return 0.43 ns after WE
(`rw` at ss_cold and 1.62 V on a copy of its deck that saves the slice's nets, extracted core). For about
0.3 to 0.6 ns the precharge devices pull against a bitline that the segment device and bit switch still
clamp to the boost node, which Nd holds at ground. Precharge must stay on WE's fall
(`ctrl-precharge-overlap.md`), so the gates have to let go sooner.

## Cause

Each gate driver is cross-coupled on the boost node, and its off side is pulled down only through its
complement. After WE falls, SUB rises (0.25 ns), SU falls (0.40 ns), the complement gsux rises, and only
then does gsu fall through two 0.42 um devices in series (0.74 ns). The bit-switch gates wait for WEI,
the local NAND, its inverter and the complement in the same way.

## What was tried

A pull-down that starts from SUB or btb must have an off device whose gate is at nb while the boost
lasts, or the selected gate leaks into nb. The Nd gate (ndg) is such a node: it is at nb while Nd is
released and high from the re-clamp on, so it is high when WE falls. We added four 0.64 um devices
gated by ndg, each beside a driver's cross-coupled pull-down and sharing its series device (SUB, SLB,
btb, bcb), with those series devices widened to 0.84 um. It did not fit the slice:

- The driver rows take 7.78 um of the 8.42 um that the slice pitch may reach, and every added gate in a
  row costs 0.8 um. The new devices therefore need a row of their own.
- A row of their own brings gsu_m, gsl_m, gbt_m and gbc_m, and longer risers for the four gates, and
  `layout/wa_core.py` then stops with "no met3 slot left for the riser of sub".
- Widening the series devices splits their diffusion runs and needs a pitch of 8.34 um.

A local inverse of WE on the nb rail would need WEI in a second row, but the layout script keeps every
line shared by the slices (WEI, SU, SUB, SL, SLB) in one row, and the decode row that holds WEI is full.

The late release stays. It costs precharge energy but does not kick the bitline: in the same run the
written bitlines stay above -2 mV from WE's fall to the next clock.
