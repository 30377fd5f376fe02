# Write bias settling and its starting point

Once the stack's mirror takes the whole reference current, the WBIAS diode carries nothing and
its node creeps up towards VDD through the diode's subthreshold current. The `startup` bench then
read 293 to 332 ns at tt, ff_hot and fnsp_hot against 100 ns (schematic). A standing 0.42/8 um
NMOS sink fixed the settling but kept the release current on, so the nominal range lost its
attenuation (about -200 mV at 1.98 V). The fix is a 0.42/16 um PMOS that pulls WBIAS up to VDD,
with the reference current raised (0.42/3 um) to keep the 1.62 V boost: 20 to 43 ns now. A
0.42/32 um pull-up (two in series, since the kit has no 30 um bin) brought the settling back to
160 to 200 ns.

The whole-macro decks start from their `.ic` lines with `uic`, so WBIAS began at 0 V, the release
current was at its largest and the first writes at 1.98 V saw the low-range boost (-113 mV at
ss_cold, -173 mV at ff_hot in `rw`). The decks now start WBIAS at VDD, the direction it settles
from within nanoseconds, and the boost at 1.98 V reads -24 to -30 mV there.

The 16 um pull-up is also the longest device in the drawn core, and Magic reported its far end
more than 15 um from an n-tap (LU.3). The layout script now puts a tap after every chain that is
longer than the tap pitch.
