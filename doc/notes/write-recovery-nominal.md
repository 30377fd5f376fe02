# Nominal range: a write right after a write loses its boost

## Symptom

In the CI run's `rw` bench at ss_cold and 1.62 V (extracted core, 8 ns clock) the four writes
reach -13.2, -13.3, -147.5 and +2.9 mV. The last write follows the third one by one clock, and
its bitline never goes below ground. The run still reads back every word, because a normal cell
writes without the assist at 1.62 V. On the schematic core the same bench gives -188.3 and
-189.9 mV for the last two writes.

The first two writes are shallow on both cores for another reason: the deck starts WBIAS at VDD,
and at 2 and 18 ns the release bias has not settled yet (the `startup` bench settles it in 20 to
43 ns), so Nd lets go late and takes most of the kick. This is the power-up case of the rule that
the first write in the nominal range waits 100 ns after VDD has settled.

## Cause

`make write-cycle` (`runs/write-cycle.md`) times each edge of the write path. In the nominal
range the plate only returns to VDD after the plate command WS1 has fallen, because WS1 holds
cmdb low against its reset device. WS1 is the end of a six-stage chain of 0.3 um devices, and it
falls as slowly as it rises: 1.42 ns after FIRE on the extracted core (0.70 ns on the schematic).
cmdb then charges about 28 um of gate width through its 0.84 um reset device, and the plate follows,
1.78 ns after WS1 (1.13 ns). The re-clamp REC is back low 10.6 ns after the clock at ss_cold and
1.62 V, where the schematic had 7.0 ns. With an 8 ns clock REC is still high when the next write
raises WE, so WDONE rises 0.3 ns later and WE falls 1.7 ns after it rose. The plate command still
fires, but the plate falls 0.7 ns after WE has fallen, so its kick misses the bitline.

## Fix

Not made in the core yet. The datasheet rates the nominal range at a 10 ns clock for writes that
follow writes: with a 10 ns clock the same bench gives -147.4 and -148.8 mV for the last two
writes (`runs/write-cycle.md`). The circuit fix is a plate command that resets at once (WS1 as
the NOR of the chain's first and last stages, so it falls one stage after FIRE) and a wider cmdb
reset device. Both change the nominal-range plate edge and the drawn core, so they need the core
bench's rows and the records on the extracted core again. The item stays open in
`signoff/pending` as `nominal_write_recovery`.
