# Write enable too slow into the slices

The core testbench (`benches/core.sp`) at tt, 1.40 V, RANGE high, showed WE taking 1.3 ns to rise, because WE went straight into the decode gates of all 17 slices (about 110 um of gate). The segment devices and bit switches came on late, and the bitlines only started to fall 0.8 ns after the wordline.

We now buffer WE once in `boosttiming` (WEI) and decode the segment selects (SU, SL and their complements) there as well. Each slice keeps only the two data gates. The pin load of WE is now one inverter.
