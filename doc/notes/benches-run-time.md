# Whole-macro runs too slow

The first `rw` runs at tt (four supply points at once) used more than 17 CPU-minutes each and
had not finished when they were stopped. Three causes added up:

- ngspice expanded the kit's device subcircuits for about 3,300 transistors in 430 s, a cost that
  grows faster than linearly with the number of instances.
- The operating point went through dynamic gmin stepping at 1.40 and 1.62 V, which on this
  circuit took minutes.
- `.tran 10p` also set the largest time step to 10 ps, so every quiet stretch of a cycle was
  solved at 10 ps.

The fix uses the kit's own ngspice set-up (`ngbehavior=hsa`, `ng_nomodcheck`, through the
configuration's `[spice] init`), which brought the expansion to about 15 s; KLU as the solver;
a start from the `.ic` lines with `uic`, since every cell, flop, latch and bitline already has
one; and a largest step of 100 ps. One `rw` run at tt now takes about 3.7 CPU-minutes.
