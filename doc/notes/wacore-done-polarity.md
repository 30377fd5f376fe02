# WDONE rising with WE

In the first run of `benches/core.sp` (tt, 1.40 V, RANGE high) WDONE rose together with WE, before the plate had fired. The boost-interval chain had an odd number of inverters, so its output sat high while the core was idle and the write-window chain passed that straight to the WDONE gate.

Both chains now have an even number of stages, so the clamp signal and WDONE follow the plate command in phase. A write cycle in the same testbench now raises WDONE about 2.1 ns after WE.
