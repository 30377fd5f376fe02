# Write energy above the limit

The specification allows 7 pJ for a 16-bit write at tt, 1.8 V. The `energy` bench read 9.0 pJ
(schematic) before the attempts below. Attempts so far:

1. Precharge came back on while the write drivers were still on. Holding it off until WE falls
   took the figure from 12.98 to 9.0 pJ (`ctrl-precharge-overlap.md`).

The supply was then split by block in a copy of the tt energy deck (a 0 V source in each block's
supply, charge over the write cycle):

| block | pJ |
|---|---|
| wa_core (plate 1.52, boost timing 1.52, 16 slices 1.35, replica slice 0.05) | 4.44 |
| ctrl (clock buffer, PCHB, WE, WLEN, delay chains) | 1.64 |
| precharge of the written half | 1.03 |
| input flops | 0.77 |
| array | 0.37 |
| wordline drivers and the replica wordline | 0.36 |
| precharge of the two replica columns | 0.34 |
| rest | 0.05 |

The plate alone costs its 17 capacitors (about 330 fF) charged to VDD once per write, about
1.05 pJ, and in the nominal range most of that charge is then drained by Nd to attenuate the
boost. Candidates for the next attempts: precharge and PCHB only in the accessed half (about
0.3 pJ), lighter select, WS0 and write-enable lines in the boost timing, no read-replica
discharge in write cycles, and a plate swing that shrinks in the nominal range instead of a
full swing that Nd throws away.

2. The write-assist core was rebuilt: the boost capacitor is split so that only 16 of its 25 fF
   swing in the nominal range (the 9 fF part is held at VDD there), the boost timing lost its two
   long inverter chains and the `rd` current fight, and Nd's release is a starved stage with no
   DC path. The first bias generator for that stage drew about 60 uA from VDD at 1.8 V, which
   read 9.53 pJ (energy bench, tt, schematic, with the periphery as it stood). Its currents were
   then cut by four (stack devices 0.42 um, reference 0.42/4 um, mirror diode 0.42/1.6 um), which
   read 9.46 pJ on the same bench. No block breakdown was made of this attempt.

## Periphery attempts

Attempts 3 and 4 work on the periphery only. The write-assist core was being changed at the same
time, so each run is compared block by block rather than by its total. The per-block figures
come from a copy of the run's deck under `build/` with a 0 V source in the supply of each
block of `sram16x16`, charge integrated over the write cycle (2 to 10 ns) and multiplied by
1.8 V. In that copy the reference run (the circuits as they were before attempt 2) reads
9.06 pJ against 9.00 pJ without the sources.

3. Precharge per half and gated replica wordlines. PCHB is split into PCHBU and PCHBL, each the
   NOR of the old precharge command and the half select, so only the accessed half's 16
   precharge cells are released and restored. The two replica columns get their own line
   (PCHBR), released in every cycle. The replica wordline is split in two: RWLR fires only in
   reads (gated by RDEN), so the read replica no longer discharges in a write, and RWLW fires
   only in writes (gated by WE), so the boost replica does not discharge RBLWB in a read.
   RBLW also carries the isolation dummy of R3-5. The `energy` run at tt, 1.8 V (schematic)
   read 9.33 pJ, with the core at 4.84 pJ instead of 4.45 pJ from its own concurrent changes.
   The periphery fell from 4.61 to 4.50 pJ, only 0.11 pJ, because the precharge gates are a
   smaller load than expected (about 5 fF a cell).
4. Input flops on one local clock inverter. Each of the 21 flops had two local inverters and
   now takes CLK itself and one local inverse, which removes one inverter's switched charge
   from every flop in every cycle. The `energy` run at tt, 1.8 V (schematic) read 9.07 pJ, and
   the idle current, clock running, fell from 59.0 to 43.7 uA.

Block breakdown, pJ, tt, 1.8 V, schematic:

| block | before | attempt 3 |
|---|---|---|
| wa_core | 4.45 | 4.84 |
| ctrl (clock buffer, precharge lines, WE, WLEN, delay chains) | 1.64 | 1.55 |
| precharge of the written half | 1.08 | 1.10 |
| precharge of the other half | 0.00 | 0.00 |
| input flops | 0.76 | 0.77 |
| array | 0.37 | 0.37 |
| precharge of the boost replica | 0.30 | 0.34 |
| wordline drivers | 0.21 | 0.21 |
| replica wordline drivers | 0.15 | 0.13 |
| precharge of the read replica and the SAE detector | 0.07 | 0.00 |
| rest (decoder, sense amplifiers, output latches) | 0.01 | 0.01 |
| total | 9.06 | 9.33 |

The runs were `signoff sim signoff/sram16x16.toml energy --corner tt` into
`build/energy-work/e0` (before), `a2e1` (attempt 3) and `a3e1` (attempt 4). The patched copy
of the attempt-4 deck did not finish in ngspice (with or without KLU, over 6 minutes against
50 s for the deck itself), so attempt 4 has no block breakdown yet. Its total is 0.26 pJ below
attempt 3, and the idle cycle, which holds no write, fell by 0.22 pJ, so nearly all of the
change is the flops' clocking.

The boost replica's precharge costs five times a data bitline's (0.34 against 0.07 pJ). The
replica slice keeps pulling RBLW for a while after PCHBR returns, and the end of that pull is
set inside the core, which has no port for it. Most of what is left in the periphery is the
written half's bitline swing (about 20 fF a bitline, taken to ground and back), which a write
needs. So the row can only be met together with the core's own savings.

5. Of the 25 fF of Cboost per column, 10 fF now sit on PLATE (both ranges) and 15 fF on PLATEL
   (low range only), against 16 and 9 fF before, and PLATEL's pull-down was widened to 24 um so
   that the low-range edge stays hard. The plate line that swings at 1.8 V carries about 170 fF
   instead of 270 fF. The boost at 1.62 V in the nominal range is now -122 to -145 mV at tt,
   ss_cold and snfp_cold (core bench). This read 8.76 pJ (energy bench, tt, schematic, with the
   periphery of attempt 4), 0.36 pJ below the same deck before it. The idle current, 44.5 uA,
   is mostly the periphery's (the core alone draws 4.9 uA at tt, 1.8 V in a standalone deck),
   and costs 0.64 pJ of every 8 ns write cycle.

The row stays pending at 8.76 pJ after five recorded attempts. What remains large is the written
half's bitline restore, the boost-replica precharge, the plate swing that Nd throws away in the
nominal range, and the idle current.

## Attempts on the extracted core

Once every bench simulated the drawn core, the write read 17.00 pJ at tt and 1.8 V (clean-clone
CI run of 4772d0f), against 9.78 pJ on the schematic. The attempts below are judged on the
extracted core with `signoff sim signoff/sram16x16.toml energy --corner tt`, and each has a
ledger from `make energy-ledger` (`meas/energy_ledger.py`), which splits the supply by block and
by phase in a patched copy of the deck.

6. The ledger and the floor. `runs/energy-ledger.md` first adds up what a write must swing at
   today's device sizes, each item once per write: the plate with its capacitors 1.40 pJ, one
   segment gate and one bit-switch gate in each slice 1.42 pJ, one pair of select lines 1.01 pJ,
   WEI 0.83 pJ, the data flops 0.84 pJ, the half-bitlines 0.69 pJ, the clock line 0.42 pJ, and
   the cells, the flops' local clocks and the wordline 0.67 pJ together. That floor is 7.27 pJ,
   above the specification's 7 pJ, before any controller, precharge line or timing node is
   counted. In the nominal range at 1.8 V, Nd and WS0 do not switch; in the low range they add
   another 1.8 pJ. So the row cannot be met at these sizes and with this wiring. Most of the
   floor sits in the core's drawn lines (plate, select, WEI, the slices' gates), which only a
   smaller floorplan or smaller switch devices can cut, and the switch, segment and Nd sizes are
   held by the boost rows.

   The same ledger showed where the extracted run loses most against its schematic: the written
   half-bitline reached 10 % of VDD 0.27 ns after its wordline rose, so each accessed cell
   discharged the other half-bitline of its column to 0.17 V (1.02 V on the schematic) before it
   flipped, and the precharge paid 2.56 pJ to restore them (1.05 pJ on the schematic).

The energy bench was then corrected before the next attempts: the data of the cycle after the
write now arrives half-way through the write, as in a stream of writes, so the write cycle pays
for the data flops' masters. That raised the figure from 17.00 to 17.18 pJ.

7. Write enable driven hard. WE carries about 130 fF once the core is drawn, and its 4 um
   driver gave it a 0.43 ns edge, so WEI rose with the wordline. A 12 um driver from a NAND of
   2.52 um devices brings WEI 0.14 ns earlier at tt, the written bitline reaches 10 % of VDD
   0.11 ns after the wordline, and the other half-bitline stays above 0.73 V. The write reads
   16.40 pJ (ledger in `build/sweep-work`, not recorded): precharge 2.11 pJ, array 0.51 pJ.
   Doubling the core's own WEI buffer as well (32/16 um) took WEI another 0.04 ns earlier but
   read 16.61 pJ, because its wider devices lengthened the timing stack and the core (254 um
   against 240 um wide), so it was not kept.

8. The selected gates let go sooner. After WE falls, the selected segment gate falls 0.44 ns and
   the bit-switch gate 0.62 ns later at tt and 1.8 V, while the precharge lines return after
   0.25 ns, so the precharge still pulls against the clamped bitline for a few tenths of a
   nanosecond (`wacore-gate-release.md`). Two ways were tried. Pull-downs gated by Nd's gate
   beside each driver did not fit the slice tile (no riser slot left, pitch over its limit).
   Widening the drivers' cross-coupled pull-downs from 0.42 to 1 um, in a patched copy, brought
   the segment gate 0.06 ns and the bit-switch gate 0.04 ns earlier but widened the slice pitch
   from 8.10 to 8.34 um and read 16.56 pJ against 16.45 pJ, so it was not kept.

With the nominal-range recovery of `write-recovery-nominal.md` and the hard WE of attempt 7 the
write reads 16.45 pJ at tt on the extracted core (patched copy of the energy deck that also saves
a few nets, the same circuit). Block by block it is in `runs/energy-ledger.md`. The row stays
pending after these three attempts on the extracted core: the floor of 7.27 pJ is above the
limit, and the core (9.9 pJ against a budget of 3.8 pJ in the ledger) is the block furthest over
its budget. What would move it is a floorplan that shortens the plate, select and WEI lines and
the slices' local decode (about 10 fF of wiring on each of btb, bcb, bt and bc), which is a
layout change of its own.

Block by block, pJ, tt, 1.8 V, extracted core, each column from one run of `make energy-ledger`:
attempt 6 on 4772d0f's circuits and deck (the first ledger run, whose record the later one replaced), attempt
7 with the hard WE and the corrected deck (into `build/sweep-work`), and the circuits as they stand
after attempt 8, with the nominal-range recovery (`runs/energy-ledger.md`). The widened pull-downs of
attempt 8 were judged on the energy bench's figure alone.

| block | attempt 6 | attempt 7 | after attempt 8 |
|---|---|---|---|
| write-assist core | 9.955 | 9.903 | 9.943 |
| precharge and keepers, data columns | 2.560 | 2.106 | 2.090 |
| controller | 1.887 | 2.004 | 2.031 |
| input flops | 0.766 | 0.956 | 0.953 |
| precharge of the replica columns | 0.607 | 0.595 | 0.601 |
| array and replica cells | 0.885 | 0.505 | 0.497 |
| wordline and replica wordline drivers | 0.339 | 0.339 | 0.338 |
| the rest | 0.013 | 0.012 | 0.006 |
| sum of the blocks | 17.012 | 16.420 | 16.459 |
| the deck's e_write_pj | 17.003 | 16.401 | 16.453 |

The input flops rise by 0.19 pJ from attempt 6 to 7 because the corrected deck now charges their
masters' switching to the write, and the controller by 0.12 pJ for its larger WE driver.
