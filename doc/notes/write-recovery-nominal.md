# Nominal range: a write right after a write loses its boost

## Symptom

In the CI run's `rw` bench at ss_cold and 1.62 V (extracted core, 8 ns clock) the four writes
reached -13.2, -13.3, -147.5 and +2.9 mV. The last write follows the third one by one clock, and
its bitline never went below ground. The run still read back every word, because a normal cell
writes without the assist at 1.62 V. On the schematic core the same bench gave -188.3 and
-189.9 mV for the last two writes.

The first two writes are shallow on both cores for another reason: the deck starts WBIAS at VDD,
and at 2 and 18 ns the release bias has not settled yet (the `startup` bench settles it in 20 to
43 ns), so Nd lets go late and takes most of the kick. This is the power-up case of the rule that
the first write in the nominal range waits 100 ns after VDD has settled.

## Cause

In the nominal range the plate only returned to VDD after the plate command WS1 had fallen,
because WS1 held cmdb low against its reset device. WS1 was the end of a six-stage chain of 0.3 um
devices, and it fell as slowly as it rose: 1.42 ns after FIRE on the extracted core. cmdb then
charged about 28 um of gate through its 0.84 um reset device, and the plate followed 1.78 ns after
WS1. The re-clamp REC was back low 10.6 ns after the clock (`runs/write-cycle.md` of revision
2170e5e). With an 8 ns clock REC was still high when the next write raised WE, so WDONE rose at
once and WE fell 1.7 ns after it rose, before the plate had fired.

## Fix

The return path is now short, and every edge that fires the plate is where it was:

- WS1 is the NOR of pc5, the chain's end, and of `clear`, a small inverter of FIRE. It rises at the
  end of the chain as before and falls one stage after FIRE. The NOR sits in a row of its own beside
  the chain, and the pull-downs of pc1, pc3 and pc5 are wider, so the chain keeps its old delay with
  the extra wiring.
- FIRE is cleared by a 1.26 um device (0.42 um before), one stage after WE falls.
- cmdb's reset pull-up is 2 um (0.84 um).
- The controller's done resets as soon as WE falls (rb is now the complement of sdel or wdel and WE),
  instead of after WDONE's fall has run down the four long-channel stages. Its assertion and the
  guard between WDONE and WE's fall are unchanged.

REC still follows the plate through its three stages. Gating it with WE would drop it before FIREB
rises (1.3 to 1.5 ns after WE at ss_cold), and then rel, the NOR of FIREB and REC, would release Nd
at the end of the write while the plate is still low, so Nd's gate would empty into nb.

Edges after WE falls, `rw` at ss_cold and 1.62 V on a copy of its deck that saves the write path's
nets (extracted core), in the slowest write:

| edge | before (ns) | after (ns) |
|---|---|---|
| controller's done falls | 1.17 | 0.27 |
| FIRE falls | 0.55 | 0.38 |
| WS1 falls | 1.98 | 0.77 |
| cmdb rises | 2.66 | 1.02 |
| PLATE rises | 3.75 | 1.91 |
| REC falls | 4.33 | 2.49 |

The next write's WE rises 2.9 ns after this WE falls, so REC is low 0.4 ns ahead of it.

## Two trials that failed

The first NOR took pc1 itself and sat in the chain's row. The chain's first stage then drove three
times its load and every chain net carried about 1 fF more wiring, so FIRE to pc5 grew from 1.03 to
1.23 ns at ss_cold and 1.62 V and the nominal plate edge moved 0.2 ns later. The separate `clear`
inverter, the NOR's own row and the three wider pull-downs bring FIRE to pc5 back to 1.02 ns.

The second version cut cmdb's nominal pull-down with a 9 um WE device and reset cmdb through 4 um,
so cmdb was back 0.41 ns after WE. The 13 um of extra gate on WE delayed WE's rise by 37 to 79 ps in
the core bench, and at 1.40 V the weakened cell then flipped later in its wordline pulse (54.7 %
left at ss_cold against 61.6 %). WS1 now resets cmdb one stage after FIRE falls instead.

## Figures

Extracted core, each run with `signoff sim signoff/sram16x16.toml` (before: revision f6e1ac0, after:
this change). The `rw` run before the change is the copy of its deck that also saves the write path's
nets, which simulates the same circuit.

| run | figure | before | after |
|---|---|---|---|
| `rw`, ss_cold, 1.62 V | boost_repeat_mv (row write_repeat_boost, -250 to -80 mV) | +2.9 to +3.0 mV | -143.6 to -144.0 mV |
| `rw`, ss_cold, 1.62 V | deepest boost of each write | -13.2, -13.3, -147.5, +2.9 mV | -13.2, -13.2, -144.7, -144.0 mV |
| `rw`, ss_cold, 1.62 V | after_we_mv, errors | -1.0 to +8.9 mV, 0 | -1.9 to +0.2 mV, 0 |
| `core`, tt and ss_cold, 1.40 V, low range | boost_mv (row core_boost_low) | -234.3 to -255.4 mV | -234.3 to -255.2 mV |
| `core`, tt and ss_cold, 1.40 V, low range | weak_left_pct | 61.6 and 61.6 % | 61.0 and 60.8 % |
| `core`, tt and ss_cold, 1.40 V, low range | plate_lead_ns | 0.382 and 0.488 ns | 0.382 and 0.488 ns |
| `rw`, tt, 1.98 V | boost_mv, after_we_mv, errors | -15.1 to -16.2 mV, +0.3 to +0.6 mV, 0 | -15.6 to -17.5 mV, +0.4 to +0.5 mV, 0 |
| `rw`, ff_hot, 1.98 V | boost_mv, after_we_mv, errors | -14.3 to -16.6 mV, +0.8 to +1.0 mV, 0 | -14.0 to -17.3 mV, +0.6 to +1.0 mV, 0 |
| `energy`, tt, 1.8 V | e_write_pj | 17.00 pJ | 16.93 pJ |
| `core`, tt, 1.62 V | boost_mv, plate_lag_ns | -140.2 to -140.9 mV, 1.459 ns | -139.6 to -140.3 mV, 1.460 ns |
| `core`, tt, 1.98 V | boost_mv, plate_lag_ns | -16.5 to -16.6 mV, 1.260 ns | -16.5 to -16.6 mV, 1.260 ns |

`make write-cycle` on this change (recorded in build/, not in `runs/`) gives, at ss_cold and 1.62 V on
the extracted core: done falls 0.28 ns after WE, FIRE 0.38 ns after WE, WS1 0.39 ns after FIRE,
PLATE rises 1.14 ns after WS1, and REC is back 8.80 ns after the clock (10.59 ns before). On the
schematic REC is back at 6.02 ns (6.95 ns before). With the 8 ns clock the four writes reach -13.2,
-13.2, -144.7 and -144.0 mV, with the 10 ns clock -13.0, -13.6, -144.2 and -145.1 mV, 0 errors in
every run.
