# Nd release held in each slice needed too much current

The first nominal-range scheme had a weak release pull-down on each slice's Nd gate and a hold PMOS beside it, mirrored from the write bias. In `benches/core.sp` at tt, 1.62 V, the weak release (0.42/1 um) took 0.4 ns to bring the Nd gate down, so Nd was fully on through the plate edge and the boost was only -65 mV, less than at 1.98 V (-76 mV). To move Nd's gate against a pull-down strong enough for a 0.1 ns release, the hold would have needed 100 to 200 uA in each of the 17 slices.

The fight now happens once, on the release node `rd` in `boosttiming`. Its weak pull-down carries tens of microamps and the hold PMOS mirrors the bias branch. The slices keep a plain Nd gate driver whose low rail is NBOOST. A release that slips past the plate edge leaves Nd on while the plate falls, which is what attenuates the boost.
