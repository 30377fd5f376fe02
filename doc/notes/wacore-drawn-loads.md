# Write-assist core against its drawn loads

The extracted core misses its row because WDONE never rises before WE falls. We traced the cause
by giving the core's schematic the extracted wiring of every net as a grounded capacitor (a trial
copy under `build/`, from the netlist of `signoff sim signoff/wa_core.toml core --corner tt` at
1.40 V in the low range). That copy follows the extracted run within 0.1 to 0.3 ns on every edge,
so it was used to try sizes in about 25 s a run instead of a new layout each time.

## Timing

At tt and 1.40 V the plate falls 2.2 ns after WE on the loaded copy, against 1.4 ns on the
schematic. Every stage of the front end is two to three times slower (web, WEI, the slice's
bit-switch gates, the detector, the fire latch and the plate command), and the five 0.42/0.4 um
re-clamp stages, each with 4 to 6.5 fF of wire, never return before the wordline falls.

Sizes tried on the loaded copy: the WE inverter at 6/3 um, the WEI driver at 16/8 um, the segment
select gates at 12 um, the plate command at 3.36/1.68 um (6/3 um last), the fire latch pull-up at
6 um, the slice's bit-switch NANDs at 1.68 um and its gate-driver PMOS at 2 um, WE fed by a 4x
buffer as the controller's driver is, and the re-clamp stages at 0.15 um length. With these the
plate falls 1.5 ns earlier than before, Nd clamps again 0.9 ns after the plate and WDONE rises at
5.1 ns. On the schematic, without wire loads, the same sizes still meet every low-range row of the
core bench at all five corners (boost -194 to -287 mV, weak column -175 to -249 mV, at least
36 % of the pulse left). These sizes are not in the macro yet, because the nominal-range rows
and the macro benches have not been run with them.

## Boost depth

Timing alone does not bring the boost back: the loaded copy gives -103 mV at tt, 1.40 V. The
boosted load is not only nb. The off gates of the unselected segment device and bit switch (gsl,
gbc) and Nd's gate (ndg) are held at nb through their drivers, so their wiring (15 to 16 fF each
in the drawn slice) rides on the boost as well, and ndg's fall into nb when Nd is released lifts
nb by 50 to 130 mV just before the plate edge. With the slice's wiring scaled to 40 % (what the
slice would have with the devices on nb gathered beside the capacitor straps) the loaded copy
gives -127 mV at ff_hot, -155 mV at tt and -180 mV at ss_cold.

## Next steps

- Gather the devices on nb, ndg, gsl and gbc in the slice tile, so that their wiring is a few fF.
- Enlarge the low-range capacitor on PLATEL (about 30 fF instead of 15 fF), which costs nothing
  in the nominal range, where PLATEL is held at VDD.
- Then bring the sizes above into the macro, and check the nominal-range rows and the macro
  benches on the extracted core.
