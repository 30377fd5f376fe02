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

## Second round: the slice drawn around its boost node

What is committed from this round is layout only, with the schematic's devices unchanged:

- The slice netlist lists its devices in the order they are drawn: the true side's bit-switch
  driver, bit switch and both segment devices; the two segment gate drivers; the complement side's
  segment devices, bit switch and driver; Nd and its driver; the local decode. The layout script's
  search starts from that order and keeps it. The nets held at nb shrink to 2 to 9 fF each
  (gsl 9.0, gsu 8.3, ndg 5.1, gbt 4.6, gbc 4.4, t and c 2.5 fF in slice 5) from 14 to 18 fF, and the slice pitch
  from 10.52 to 8.42 um (core 231.6 by 96.5 um).
- nb takes the track next to the devices with an empty track beside it; its wiring is 14.9 fF,
  5.8 fF of it to VSS.
- Weighting every net that nb reaches through NMOS channels alone, with the old order, gave no
  gain (-86 mV against -102 mV on the trial copy below): the spans are set by where the drivers
  sit, which the order above fixes.
- These wiring figures are from the extraction of the committed layout in `signoff run
  signoff/wa_core.toml` (the run of `.ci/run`).

With the committed schematic the extracted core still does not complete a write: `signoff run
signoff/wa_core.toml` finds no WDONE before WE falls at any corner.

Trials on copies of the schematic, each extracted from its own layout and run on the core bench
at 1.40 V in the low range (`signoff sim signoff/wa_core.toml core --corner C --at vdd=1.4
--at lowrange=1 --samples 0`); figures are the extracted core's:

| trial | change on top of the previous | result |
|---|---|---|
| A | first-round sizes (above), WE through a 4x buffer | plate 2.1 ns after the wordline, WDONE rises; boost -102 mV at tt |
| B | drawing order above, PLATEL capacitor 5.4 by 2.7 um (29 fF) | tt -209, ff_hot -201, fnsp_hot -219, snfp_cold -208 mV; ss_cold: no WDONE. Weak column +229 mV at the plate edge at ff_hot, and at 1.62 V tt the boost is -72 mV with the weak cell never written |
| C | re-clamp chain 3 stages of 0.42/0.15 um | WDONE 5.13 ns at tt, but the Nd gate now falls with the plate and the boost is -159 mV |
| D | XMNND 2 um, XMNrlo 4 um, two more plate-command stages | tt -221 mV; ff_hot weak cell not written: Nd's gate charge (about 13 fF) flows into nb when released and lifts it 120 to 180 mV just before the plate edge |
| E | Nd's gate discharged to VSS through a pair gated by WS0 and PLATE while the plate is high (the trial's layout script brought the lower plate line down to that gate; not committed), XMNND a 0.42 um keeper; release path faster (XMPrlc/XMPrlb 3.36, WS0 driver 24/12 um) | tt -260, ff_hot -243, snfp_cold -257, fnsp_hot -265 mV; ss_cold -338 mV and no WDONE |
| F | PLATEL 4.3 by 2.7 um, re-clamp stages 1.68/0.84 um | the locked row met at all five corners: tt -235, ff_hot -217, fnsp_hot -240, snfp_cold -234, ss_cold -255 mV. Own rows not met: weak column -88 mV at ff_hot with 7.7 % of the pulse left, -120 mV at snfp_cold, its bitline 47 to 92 mV after the flip; at 1.62 V tt the re-clamp fires before the slow nominal plate edge and WDONE cuts the wordline; at 1.98 V ss_cold Nd is never released (the re-clamp comes first) |
| G | re-clamp timed from the plate's own edge (an inverter on PLATE in the plate driver), floor device 0.84/0.6 um | release at 1.98 V is back; tt -235 mV; ss_cold loses WDONE again; at 1.62 V tt Nd lets go 0.46 ns before the slow nominal plate edge and the weak column never goes below ground |
| H | G with the slice NANDs and gate-driver pull-ups back at 0.84 and 1 um | the plate 0.15 ns later everywhere, tt -237 mV, otherwise as G |
| I | G with Nd's release taken from the third plate-command stage instead of the fire latch | Nd now lets go only 0.05 to 0.09 ns ahead of the plate, its gate has not fallen when the plate does, and the boost collapses to -43 mV at tt and -49 mV at fnsp_hot |

Trial F's schematic, run without wiring, boosts to -336 mV at ss_cold, outside the window that
its extracted layout meets: a core sized for its drawn loads can only be judged with them, which
is what giving `wa_core` its layout key in `signoff/sram16x16.toml` does. On the schematic, the
first-round sizes with the re-clamp left at 0.42/0.4 um keep every core row of the macro where it
was (`core_weak_boost_mc` is even met), but raise the write energy from 8.76 to 9.75 pJ at tt,
1.8 V, mostly from the 17 slices' NANDs and pull-ups; at 0.15 um re-clamp length Nd is no longer
released at 1.98 V.

## Third round: a floorplan, and the plate fired by the core's own edges

The trials above showed that two delay chains cannot hold Nd's release inside its window just
ahead of the plate edge, and that the old layout's search of device orders gave every shared line
a track along each slice. Both were replaced.

The circuit now sequences the low range from its own edges. The plate driver fires once the
replica slice's own Nd gate (`ndr`, the slice's NDG port) has fallen, through gate drives that are
NAND gates of `ndr` and a command node `cmdb`, which the detector on `ndr` sets and which holds
until WE falls, because the replica's fighting cell lifts `ndr` again after the plate edge. In the
nominal range `cmdb` is set by the plate command `ws1` instead. Nd's gate is emptied to VSS
through a pair gated by WS0 and PLATE, so that path opens with the plate edge and a 1 um keeper
then carries the gate down with nb. The re-clamp is three stages from the PLATE line itself, and
WDONE follows it through one NAND with WE. The drivers were sized on the loaded copy described
above: WE inverter 6/3 um, WEI 16/8 um, segment selects 12 um, fire latch pull-up 6 um, release
pull-ups 6 um with 2 um pull-downs, the WS0 driver 24/12 um, the slices' decode NANDs 1.68 um and
their gate-driver PMOS 2 um. The core bench drives WE through a 4x buffer, as strong as the
controller's WE driver. The low-range capacitor grew from 15 to 23 fF (2.7 by 4.3 um).

The layout script is now a floorplan with no search. The slice is one tile stepped 17 times, folded
into ten rows named in the script by their first device (`SLICE_ROWS`), with nb and the nets held
at it next to the capacitor straps. WEI, SU, SUB, SL, SLB and WS0 run on met4 along the array and
drop once into each slice. The timing blocks are one row each, stacked beside the replica slice
(plate outputs, plate gate drives, plate command, fire latch, selects, re-clamp, release, bias),
with WBIAS, wbn, rel_a and rel between VSS tracks. The slice pitch is 8.10 um (7.78 um with the
drivers of the previous round), and the core is 240.1 by 80.8 um.

Extracted wiring, summed over every C element of the flat extracted netlist that touches the net
(couplings counted at both ends), slice nets from slice 5, before (the layout of e5f852a) and now:

| group | nets, before / now (fF) |
|---|---|
| shared lines | WEI 94.3 / 73.7, SU 84.5 / 67.9, SUB 93.5 / 72.2, SL 79.4 / 69.0, SLB 89.9 / 82.1, WS0 65.2 / 68.2, PLATE 47.9 / 80.0, PLATEL 61.0 / 71.1, WS1B 50.6 / ws1 6.4 |
| slice | nb 14.9 / 15.5, t 2.5 / 2.8, c 2.6 / 2.9, bt 15.6 / 6.1, btb 18.9 / 10.2, bc 8.1 / 7.0, bcb 10.8 / 10.2, gbt 4.6 / 5.7, gbc 4.4 / 6.5, gsu 8.3 / 5.2, gsl 9.0 / 6.1, ndg 5.1 / 5.3 |
| timing | web 25.5 / 19.7, det 7.8 / 9.0, fire 14.5 / 11.1, fireb 23.6 / 12.1, cmdb - / 23.3, gp 8.1 / 26.1, gn 26.7 / 17.3, gnl - / 11.0, ndr - / 30.6, rel 6.8 / 13.3, rel_a 12.3 / 8.7, relb 12.4 / 12.8, re-clamp stages 3.8 to 6.3 / 2.9 to 3.1, rec 13.8 / 10.3, wbias 3.3 / 12.6, wbn 4.2 / 7.3 |

The whole core carries 2.61 pF of wiring against 2.74 pF before. PLATE now reaches a gate in
every slice (the Nd-gate pair) and the re-clamp, so it gained 32 fF. The larger drivers of this
round lengthen the timing rows, which is why cmdb, gp and ndr carry more than in the same floorplan
drawn with the previous round's sizes (ndr 11.5 fF there).

Results on the extracted core (`signoff sim signoff/wa_core.toml core --corner C --at vdd=1.4
--at lowrange=1 --samples 0`, each trial with its own layout):

| trial | change | boost, every written bitline | weak column | plate lead |
|---|---|---|---|---|
| J | this round's circuit with cmdb driving inverters into the plate gates | -228 to -265 mV, met at all five corners | -96 mV at ff_hot, -122 mV at snfp_cold | 0.39 (ff_hot) to 0.63 ns (ss_cold) |
| K | plate gate drives made NAND gates of cmdb and ndr, so the edge is two stages after ndr | -223 to -262 mV, met at all five corners | -100 mV at ff_hot with 11.9 % of the pulse left, -127 mV at snfp_cold, -297 mV at ss_cold | 0.32 to 0.50 ns |
| L | K with gp from cmdb alone, to unload ndr (23 fF of wiring) | -212 to -253 mV | -87 mV at ff_hot | 0.30 to 0.47 ns |
| M | K with the keeper at 0.42 um and the pair at 3 um | -230 to -269 mV | -102 mV at ff_hot, -307 mV at ss_cold | 0.30 to 0.47 ns |

K is what is committed. The locked row `core_boost_low` is met at every corner. The plate lead
misses its 0.25 ns bound: ndr carries 30.6 fF of wiring, much of it beside gp, gn and cmdb, which
switch the other way, so it falls 0.1 ns behind the data slices' Nd gates, and the two gate stages
and the plate line take the rest. The weak column misses its window at ff_hot and snfp_cold. At
ff_hot its fighting cell holds the half-bitline 55 to 70 mV above nb through the segment device and
bit switch even while Nd is on, so the kick of about -200 mV on nb leaves the bitline near -100 mV,
and the cell does not flip until late. At tt, ss_cold and fnsp_hot the weak cell now flips before
the plate falls, while Nd still holds its bitline 46 to 53 mV above ground through the same
switches, which is what `core_weak_held` reads.

The macro configuration gives `wa_core` its layout, so every macro bench simulates this
extraction.
