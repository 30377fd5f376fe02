# Gate drivers stalled at ss, 0 C, 1.40 V

The gate drivers of the segment devices and bit switches shift the low rail from ground to NBOOST. Their first form was a ratioed pair: 1 um PMOS inputs pulling up against cross-coupled 0.42/0.5 um NMOS pull-downs. In `benches/core.sp` at ss_cold, 1.40 V, RANGE high, the PMOS (|Vtp| near 1 V cold) could no longer overpower the pull-downs, and the outputs stalled near 0.55 V. No segment device or bit switch turned on. The flipping columns and the boost-replica bitline stayed high, the plate never fired and WDONE never rose. At tt the same drivers switched.

Each cross-coupled pull-down now has a series NMOS gated by the logic input, which opens the pull-down while its own output rises. There is no fight left, so the drivers switch at any ratio. The cross-coupled device stays in the path with its gate at NBOOST, so an off output still sees VGS = 0 while NBOOST is below ground.
