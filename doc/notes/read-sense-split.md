# Read split at the latch

The sense-split rows (`rw.split_mv`, at least 120 mV) take the split where the latch sees it:
SA minus SAB, signed by the data, at the moment SAE rises through 10 % of VDD. At that level
the latch's tail is still off, so the figure holds no regeneration. The half-bitline split is
no longer used, because the PMOS isolation passes low levels poorly (a lower-half read at tt,
1.8 V has BLBL at 0.84 V and SAB at 1.46 V at that moment).

The `saoffset` bench reads its offset the same way. Each bisection step records SA minus SAB
at the same point of SAE, and the offset is the mean of those of the two last steps, so it can
be set directly against the split.

Figures from `rw`, schematic:

| corner | supply | smallest split at the latch | worst read access |
|---|---|---|---|
| ss_cold | 1.62 V | 278 mV | 2.21 ns |
| ss_cold | 1.40 V, low range | 217 mV | 3.30 ns |

The runs were `build/energy-work/a3rw_ss162` and `a3rw_ss140`. ff_hot was not run yet.
