Design review
=============

The plan was reviewed once before any circuit existed, by working concrete cases through it by
hand, and a second set of cases was raised against the plan later. Each finding below was either
fixed in the plan and the circuits, or is listed as open. The last column names the bench or
run that shows the case; the figures are in the README's results table and in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - One shared boost node with a slow plate ramp: the 16 accessed cells hold it near ground,
       so at 1.40 V the boost is -20 to -100 mV and a slow column loses its boost to the
       flipped ones.
     - Each column has its own NBOOST, Cboost and Nd (``wdslice``); the plate driver gives a
       hard edge; Cboost is sized for the peak after the cell's clamp.
     - ``rw`` prints ``boost_mv`` for every written bitline (rows boost_low, boost_high);
       ``benches/core.sp`` prints the boost on a flipping and a non-flipping column.
   * - DR-2
     - high
     - A detector at 10 % of VDD cannot trip; the replica column trips before the data
       bitlines; a gap between Nd's release and the plate edge lets the cells lift NBOOST.
     - Detector near Vtn and a replica-matched delay; the boost-replica edge cell is an
       ``rcell`` turned to fight the pull-down; Nd's release is tied to the plate edge.
     - ``benches/core.sp`` prints the written bitlines and NBOOST at Nd's release. At 1.40 V the
       bitlines were at +27 mV (tt) and +14 mV (ss_cold) when the plate fell, and +39 mV at
       ff_hot, which misses the 30 mV aim (core bench, schematic, outside the sign-off rows).
   * - DR-3
     - high
     - The kit's section "sf" is fast NMOS and slow PMOS, so the rows stood at the easiest
       corners.
     - Corners named by what they are (snfp_cold is "fs", fnsp_hot is "sf").
     - The locked limits file.
   * - DR-4
     - high
     - Minimum-size NFETs give a read-SNM sigma near 29 mV and a 29 mV sense offset.
     - Pass gate 0.55/0.25, pull-down 1.4/0.15, pull-up 0.42/0.20; sense pair 4.0/0.25.
     - ``rsnm`` (40 samples, rows rsnm_mean, rsnm_sigma, goal rsnm_4sigma_mv);
       ``saoffset`` (40 samples, row sa_offset_sigma).
   * - DR-5
     - high
     - Benches without ``.ic`` start cells and latches at mid-rail and read energy and leakage
       far too high.
     - Every whole-macro deck sets ``.ic`` on all cells, flops, latches and bitlines and starts
       from them.
     - ``energy`` prints ``idle_ua`` beside ``e_write_pj``; ``leak``.
   * - DR-6
     - high
     - The four-NFET stack's threshold moves about -90 mV per device from 0 C to 85 C; a knee
       set hot leaves too deep a boost at 1.98 V cold.
     - The knee is placed for the cold corners.
     - ``rw`` boost_high: -48 mV at ss_cold, 1.98 V. The boost sweep make target is not built
       yet, and the attenuation is a step in VDD (listed in ``signoff/pending``).
   * - DR-7
     - high
     - The benches as planned need about 400 core-minutes.
     - KLU, the kit's HSPICE-compatible parsing, a start from ``.ic`` without an operating
       point, and a short ``wmargin`` of one write cycle.
     - The measured CPU-minutes in the README (4.3 for ``rw`` at ss_cold and 1.40 V, 1.1 for a
       ``wmargin`` sample); the whole sign-off run in CI took 24 minutes on 8 cores.
   * - DR-8
     - medium
     - Isolation on in writes and the output latch on the sense nodes let Q take the write data,
       and a read that does not toggle hides a missing access edge.
     - Isolation only in read cycles; the output latch is set and reset only while SAE is
       high; sense nodes precharged on their own.
     - ``rw`` counts any Q change outside reads as an error, and a missing access edge is an
       error and a failed access figure.
   * - DR-9
     - medium
     - Drivers whose off pull-down gate sits at 0 V while NBOOST is below ground leak and drain
       the boost.
     - Gate drivers on the NBOOST rail with cross-coupled NBOOST-level pull-downs; Nd's gate is
       driven to NBOOST when off.
     - ``rw`` boost_mv at ff_hot; the boost sweep is not built yet.
   * - DR-10
     - medium
     - The boosted load was under-budgeted, and a shared Nd could not hold NBOOST during the
       discharge.
     - Per-column load from the devices' junction areas; one Nd per column.
     - ``benches/core.sp`` prints NBOOST during the bitline discharge: 48 mV at tt and 1.40 V,
       but 89 mV at tt and 1.98 V, over the 50 mV aim.
   * - DR-11
     - medium
     - The hardest write is at slow-NMOS fast-PMOS, 0 C, 1.98 V in the nominal range, where the
       boost is capped at -100 mV.
     - Cell sized to write with no boost at all at that corner (cell bench, 40 samples).
     - ``rw`` func_nom at snfp_cold, 1.98 V; ``make wmargin-nominal`` (40 samples at snfp_cold,
       1.62 and 1.98 V, RANGE low): at least 90.2 % of the pulse left (``runs/wmargin-nominal.md``).
   * - DR-12
     - low
     - VDD raised before RANGE falls gives a -340 mV boost at 1.98 V.
     - Sequencing rule for the datasheet.
     - Not built yet (the ramp make target and the datasheet).

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - high
     - After the boost the bitline floats, and a cell still fighting lifts it above ground for
       the rest of the wordline pulse.
     - Nd turns on again after a replica-timed boost interval, with the plate still low and the
       wordline and bit switch on, and holds the bitline at ground until the wordline falls.
     - ``wmargin``; ``benches/core.sp``.
   * - R2-2
     - high
     - ``rw`` never read data opposite to what its half-bitlines last carried, so a failed
       precharge passed.
     - Rows 1 and 14 are preset and read right after the opposite word is written in their
       half; every read toggles every Q.
     - ``rw`` (rows func_tt, func_nom, func_low).
   * - R2-3
     - medium
     - No bench checked the sense margin, so an early sense enable passed every row.
     - ``rw`` prints the smallest signed bitline split at SAE of every read; a fixed-seed offset
       run of the sense amplifier.
     - Rows sense_split (``rw.split_mv`` >= 120 mV) and sa_offset_sigma (``saoffset``).
   * - R2-4
     - medium
     - Nothing held the complementary bitline high in a write.
     - A weak cross-coupled PMOS keeper on each half-bitline pair, sourced from VPRE.
     - ``rw``, ``wmargin``.
   * - R2-5
     - medium
     - The self-timed controller had no reset, so a power-up with the cycle latch set hung.
     - The cycle flop samples not-CEN at every clock rise and is cleared by the end of the
       cycle, so one idle clock (CEN high) clears it; the datasheet must ask for that clock.
     - The power-up bench is not built yet.

Review of the first circuit
---------------------------

The landed schematic was read again at its worst corners, with short runs of the core bench on
patched copies. The rows below record what changed. Figures are from the schematic core bench
(``benches/core.sp``, run through ``signoff sim``) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - high
     - The plate fell 1.4 ns after the bitline reached ground and Nd clamped again 0.2 ns later,
       from two unrelated inverter chains, so typical cells had flipped before the boost.
     - A fire latch set by the replica detector and cleared by WE; the plate command, Nd's
       release and Nd's clamp all start from it. The plate now falls 0.54 to 0.91 ns after the
       written bitline reaches 10 % of VDD at 1.40 V, and Nd clamps again five long-channel
       stages after the plate command.
     - ``core.weak_width_ns`` (0.18 ns at ff_hot to 0.62 ns at ss_cold, 1.40 V). The
       unselected-cell disturb bench is not written (``disturb_bench`` in the pending list).
   * - R3-2
     - high
     - A weakened cell wrote with or without the assist, and a cell still fighting at the plate
       edge lifted its own boost out of the window.
     - A bench-only weak cell (pass gates 0.55/0.55 um, pull-ups 1.15/0.20 um), which does not
       write without the boost at tt, snfp_cold and ff_hot; Cboost raised to 25 fF in the low
       range; Nd released ahead of the plate by two more plate-command stages.
     - Own rows core_weak_boost (-156 to -288 mV), core_weak_left (at least 63 %) and
       core_weak_held (at most -4.5 mV), every corner, 1.40 V.
   * - R3-3
     - high
     - The release was a current comparator, so the nominal range had a step at ss_cold and no
       attenuation elsewhere.
     - A release stage starved by a mirror of the reference current less the stack's current,
       with a floor device, onto a small skewed inverter. At 1.62 V the boost is -181, -203 and
       -178 mV at tt, ss_cold and snfp_cold, and at 1.98 V about -21 mV everywhere. The change
       lies within 0.2 V of VDD at each corner, and at ff_hot and fnsp_hot the residual grows by
       2 mV from 1.62 to 1.80 V.
     - Own rows core_boost_nom_low_edge, core_boost_nom_high_edge, core_order_180 and
       core_order_198 (missed at ff_hot and fnsp_hot, listed as ``boost_order``).
   * - R3-4
     - high
     - Write energy 9.0 pJ against 7 pJ.
     - Split boost capacitor (9 fF fired in the low range only), no current fight in the
       timing, dummy plates on VSS. See ``doc/notes/energy-write.md``.
     - write_energy, still missed (pending).
   * - R3-5
     - medium
     - The boost replica ran ahead of the data bitlines.
     - The replica half-bitline carries the isolation drains of a data half-bitline; dummy
       capacitors at both ends of the slice row.
     - ``core.bl0_edge_mv``: +11 to +29 mV at 1.40 V, +36 mV at tt 1.62 V, so the 30 mV aim is
       missed by 6 mV there.
   * - R3-6
     - medium
     - The sense-split rows read the half-bitlines (at least 1181 mV), but the latch sees its
       nodes through PMOS isolation that passes low levels poorly, and the read replica's detector
       trips late, so the bitlines are fully swung when SAE rises.
     - The split is taken on SA and SAB as SAE passes 10 % of VDD, signed by the data
       (``doc/notes/read-sense-split.md``). A detector that trips earlier in the replica's fall
       is not built, so the read energy and access time keep that margin.
     - Own rows sense_split_nom (253.8 mV at ff_hot, 1.62 V) and sense_split_low (215.6 mV at
       tt, 1.40 V) in ``rw`` on the extracted core, clean-clone run of 2170e5e
       (``runs/signoff-table.md``).
   * - R3-7
     - low
     - NBOOST rose to 89 mV at 1.98 V while 16 bitlines discharged through Nd.
     - Not mended. The rise only slows the last part of the discharge, and the detector trips
       on the replica, which sees the same rise, so the written bitlines are still at -5 to
       +36 mV when the plate falls. Nd's gate is at VDD then and no device sees more stress.
     - ``core.nb_discharge_mv``: 42 to 64 mV at 1.40 V, 88 mV at tt 1.98 V.
   * - R3-8
     - low
     - Decks named the kit's standard cells by a fixed path.
     - Every deck includes them through ``$PDK_ROOT``.
     - Any machine with ``PDK_ROOT`` set.
   * - R3-9
     - low
     - The shortest working clock was not recorded.
     - ``make min-period`` bisects the ``rw`` clock period in a fixed number of steps.
     - Not run on this design (``min_period`` in the pending list).
   * - R3-10
     - high
     - Holding Nd off until the wordline fell left a fighting column floating, and the replica's
       fighter would fire the plate again.
     - The fire command is latched until WE falls, and Nd clamps again a bounded time after the
       plate.
     - core_weak_held.
   * - R3-11
     - high
     - One knee cannot meet a -250 to -80 mV row at 1.62 V at every corner and the locked 1.98 V
       row at ss_cold.
     - The 1.62 V row holds at tt and the cold corners only; the order rows hold everywhere.
     - core_boost_nom_low_edge, core_order_180, core_order_198.
   * - R3-12
     - medium
     - A few fF from the plate to WBIAS would upset the release bias.
     - WBIAS is drawn beside the timing devices between VSS tracks, away from the plate and
       WS0 lines (2.9 fF to VSS, 0.6 fF to VDD, none to the plate or WS0 in the extraction).
     - ``core.wbias_swing_mv``: 0.5 to 0.8 mV on the schematic; not yet run on the extracted
       core.
   * - R3-13
     - medium
     - The energy candidates would be eaten by what the new work adds.
     - Dummy capacitor plates on VSS; the extra capacitance is fired in the low range only.
     - write_energy.
   * - R3-14
     - medium
     - 40 samples at every corner and both supplies would take CI past 30 minutes.
     - Mismatch rows at the corners that bound each window (ss_cold and ff_hot at 1.40 V,
       ss_cold at 1.98 V); the other corners are in ``make core-mismatch``. The short variant
       of the core bench is not written yet, so these rows run the whole bench.
     - CI's wall time in the README.

Review of the drawn core
------------------------

The first drawn core and its trials were read once more, and the repairs were worked through by
hand as a plan before they were built. Figures are from ``doc/notes/wacore-drawn-loads.md`` and
are from the extracted core unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4-1
     - high
     - The layout script searched device orders and packed each block into one row over a
       channel, so every shared line ran a track along each slice (WEI 94 fF, SUB 94 fF) and the
       timing block was one row about 220 um long. Extracted, WDONE never rose before WE fell.
     - ``layout/wa_core.py`` is a floorplan with no search: one slice tile folded into ten rows
       and stepped 17 times, the shared lines on met4 dropping once into each slice, the timing
       blocks (one file each in ``macro/``) drawn as short rows stacked beside the replica
       slice. The drivers are sized for the drawn loads.
     - The wiring table of the note (WEI 73.7 fF, WS0 68.2 fF, 2.61 pF in all); ``core_boost_low``
       in ``signoff/wa_core.toml``, met at all five corners (-216 to -255 mV in the core bench runs of
       the note).
   * - R4-2
     - high
     - In the low range Nd must let go just before the plate falls, within about 0.25 ns, and
       two chains from the fire latch cannot hold that window over corners and loads.
     - The plate gate drives are NAND gates of the replica slice's own Nd gate (``ndr``) and a
       command node latched until WE falls, so the plate cannot fall while Nd conducts.
     - Own row ``core_plate_lead`` (0 to 0.25 ns at 1.40 V): missed, 0.30 to 0.49 ns, because
       ``ndr`` carries 30.6 fF and falls 0.1 ns behind the data slices' Nd gates (pending, with
       four recorded trials).
   * - R4-3
     - high
     - Releasing Nd pulled its gate charge into nb and lifted nb 120 to 180 mV just before the
       plate edge.
     - Nd's gate is emptied to VSS through a pair gated by WS0 and PLATE; a keeper then carries
       it down with nb.
     - ``core_boost_low`` and the weak-column rows on the extracted core.
   * - R4-4
     - high
     - The nominal-range attenuation is a step (tt -122 mV at 1.66 V, -13 mV at 1.70 V).
     - Not fixed yet. ``core_order`` runs seven supplies from 1.62 to 1.98 V, and the nominal
       plate command was slowed so the depth at 1.62 V meets its row; the graded release law
       (a degenerated stack current) is not built.
     - Own row ``core_order_step`` (at most 60 mV between neighbouring supplies): missed, a step
       of 131 to 151 mV at tt and the cold corners (pending).
   * - R4-5
     - medium
     - Folding the timing block would put WBIAS, wbn, rel_a and rel beside the plate driver's
       fast edges.
     - The bias and release rows are drawn away from the plate driver, with those nets between
       VSS tracks and the stack and mirror devices side by side in one orientation.
     - ``core.wbias_swing_mv`` on the extracted core.
   * - R4-6
     - medium
     - The low-range boost sat at the deep edge of its window on the schematic and the weak
       column at the shallow edge at ff_hot.
     - The capacitors are sized on the extracted core: 14.6 fF on PLATE and 18.4 fF on PLATEL.
     - The mismatch rows and ``make core-mismatch`` on the extracted core; the weak column's
       window is missed at ff_hot and snfp_cold (pending).
   * - R4-7
     - medium
     - The drawn lines across the slices add write energy, which will rise once the macro
       simulates the extracted core.
     - The energy is measured on the extracted core; no further energy attempts until the rest
       of the specification stands.
     - ``write_energy`` on the extracted core (pending).
   * - R4-8
     - low
     - A slice pitch of 8.42 um cannot sit under a bitcell column of 4 to 5 um.
     - The pitch is not widened; two tiers of slices or a narrower tile come with the drawn
       array.
     - The slice pitch printed by ``make layout``: 8.10 um.

Review of the model, the self-test and the datasheet
----------------------------------------------------

The model, the self-test controller with its flow, and the records behind the datasheet were
worked through once more before they were built, case by case. Rows R5-8 and R5-9 were found
later, in traces of the ``rw`` bench. Figures are from the runs that each row names.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R5-1
     - high
     - The controller compares each read's Q at the next rising edge, so a clock shorter than the
       access time makes it fail a good memory. With Q given 40 % of the 3.688 ns cycle, the
       compare into the first-failing-address flops missed setup at the slow library by 0.38 ns.
     - Q is registered at the edge after the read and compared one cycle later (162 cycles a
       run). The access time must stay below one period, which the datasheet states.
     - ``flow_setup_slow`` (+0.151 ns) and the ``bist`` bench; ``doc/notes/bist-slow-setup.md``.
   * - R5-2
     - high
     - The macro-side CEN, WEN, A and D were decoded from the element and step registers without
       a flop, so they carried the next-address chain into the macro's budget (-0.42 ns at the slow
       library).
     - They are driven from flops, with the sequencer one cycle ahead and one up counter whose
       complement serves the descending elements.
     - ``flow_setup_slow``; ``doc/notes/bist-slow-setup.md``.
   * - R5-3
     - medium
     - The macro's input flops hold for up to 0.28 ns after CLK (ss_cold, 1.40 V), while the flow
       gave the controller's outputs a hold of 0.1 ns.
     - The flow's constraints hold the macro-side outputs for 0.3 ns after the edge.
     - ``runs/setup-hold.md``; ``flow_hold_fast`` and ``flow_hold_slow``.
   * - R5-4
     - medium
     - Solid words cannot see a coupling inside one word whose aggressor forces the value that
       every write already gives the victim.
     - Kept as two listed misses in the ``bist`` bench and named in the datasheet; data
       backgrounds are a later mode.
     - ``bist`` bench (listed misses).
   * - R5-5
     - medium
     - Comparing the write with and without the assist in the same copy changes the plate line's
       load when the data slices' capacitors are cut, so the wordline pulse ends 0.16 ns sooner at
       1.40 V.
     - The record gives both pulses and checks that no failing point without the assist flips
       later in the run, so the shorter pulse decides no failure.
     - ``runs/assist-gain.md``.
   * - R5-6
     - medium
     - A model fitted to the boost alone cannot place a step narrower than its fit points: at
       snfp_cold the step lies between 1.71 and 1.74 V, the fit points are at 1.68 and 1.74 V, and
       an exponential share law put the knee at 1.712 V (83 mV off at the judged 1.71 V).
     - The model solves the Wbias node from its reference, stack, pull-up and diode currents,
       fitted to VDD - WBIAS at the fit points, and takes the release lag from that current.
     - ``model_boost`` (23.7 mV at snfp_cold in the model bench's own run);
       ``doc/notes/model-boost-step.md``.
   * - R5-7
     - medium
     - The drawn core lengthens the shortest clock: 5.75 ns at tt and 1.80 V (3.69 ns on the
       schematic), 7.875 ns at ss_cold and 1.62 V, 9.375 ns at ss_cold and 1.40 V. The 8 ns
       nominal-range clock leaves 0.125 ns at ss_cold.
     - None yet. The write sets the cycle: at ss_cold and 1.62 V WDONE comes 1.74 ns later than on
       the schematic, 0.59 ns of it in the plate command. The datasheet rates 8 ns and 12 ns, and
       the controller's flow runs at the shortest recorded cycle, 5.75 ns.
     - ``runs/min-period.md``, ``runs/write-cycle.md``; the ``rw`` rows at 8 ns.
   * - R5-8
     - medium
     - The model's access time read 0.09 to 0.18 ns below the whole macro at every corner, which
       looked like a path missing from the model.
     - None needed in the model. The whole-macro decks run with a 100 ps largest time step, which
       makes every edge late; with 20 ps the whole macro agrees with the model within 0.03 ns at
       1.62 V. The sign-off benches keep 100 ps, on the safe side of the access rows.
     - ``runs/access-step.md``; ``doc/notes/rw-time-step.md``.
   * - R5-9
     - high
     - In the nominal range the drawn core's plate and re-clamp return 10.6 ns after the clock at
       ss_cold and 1.62 V, so with the 8 ns clock a write right after a write ends at once and gets
       no boost (+2.9 mV). ``rw`` still passes, because a normal cell writes at 1.62 V without it.
     - Built later, as R6-2: a plate command that resets one stage after FIRE, wider FIRE and
       cmdb resets, and the controller's done reset from WE's fall.
     - Row ``write_repeat_boost``; ``runs/write-cycle.md``.

Review after the model and the datasheet
----------------------------------------

The landed macro was read once more with the extracted core in every bench: a block split of the
``energy`` deck, whole-macro decks written against the pins only, the core bench swept across the
attenuation, and the model at supplies that its fit did not use. The repairs were then worked
through as a plan, which added R6-7 and R6-8. Figures are from the extracted core unless a row
says otherwise, and the runs are named in each row.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R6-1
     - high
     - Write energy 17.0 pJ at tt and 1.8 V against 7 pJ. The core drew 9.95 pJ (5.31 on the
       schematic) and the data columns' precharge 2.56 pJ (1.05), because the written bitline
       reached ground 0.27 ns after the wordline rose, so each cell discharged the other
       half-bitline of its column to 0.17 V before it flipped.
     - An energy ledger per block, phase and core net, led by the floor of this architecture
       (7.27 pJ at today's sizes, already above the limit). WE is driven by a 12 um stage, so the
       bitline is low 0.11 ns after the wordline and the other half-bitline stays above 0.73 V.
       The selected gates still let go 0.44 to 0.62 ns after WE at tt: the devices that would
       release them sooner do not fit the slice tile. The row stays open.
     - ``write_energy`` (pending, 16.45 pJ at tt); ``runs/energy-ledger.md``;
       ``doc/notes/energy-write.md`` attempts 6 to 8.
   * - R6-2
     - high
     - The write sets the cycle. In the nominal range the plate command and re-clamp returned
       10.6 ns after the clock at ss_cold and 1.62 V, so with the 8 ns clock a write right after a
       write got no boost (+2.9 mV).
     - The plate command falls one stage after FIRE, FIRE and cmdb reset through wider devices,
       and the controller's done lets go as WE falls. REC now falls 2.49 ns after WE (4.33 ns
       before) and the repeated write reaches -146 mV.
     - Own row ``write_repeat_boost`` (``rw``, ss_cold, 1.62 V, -250 to -80 mV);
       ``runs/min-period.md``; ``runs/write-cycle.md``; ``doc/notes/write-recovery-nominal.md``.
   * - R6-3
     - medium
     - The nominal attenuation is a cliff: at snfp_cold -135.1 mV at 1.710 V, -80.5 mV at
       1.713 V and -12.9 mV at 1.715 V, so no model holds 25 mV beside it.
     - Not built yet: the degenerated-stack release law, sized on the extracted core.
     - ``core_order_step`` (pending); ``doc/notes/wacore-attenuation-order.md``.
   * - R6-4
     - medium
     - RANGE left high at 1.98 V, outside the datasheet's conditions, gives -330.7 mV at tt, so
       2.31 V across the write path's gates.
     - Not built yet: the low-range plate limits itself above the low range's top whatever RANGE
       says. The datasheet forbids RANGE high above 1.60 V.
     - ``make range-misuse`` (``runs/range-misuse.md``).
   * - R6-5
     - low
     - This table had no row R3-6, though its rows exist.
     - Row R3-6 added with its run.
     - This table.
   * - R6-6
     - low
     - The model's ``write_ok`` depends on the supply alone, so it predicts the same write with
       and without the assist and in both ranges.
     - Not built yet: write success from the boost and RANGE, compared with the core bench's weak
       cell with and without the assist.
     - ``model`` bench.
   * - R6-7
     - high
     - A precharge that waits for the write path to let go leaves the written bitline floating,
       and PCHB's fall kicks it about -0.1 V at 1.98 V; a wait on the replica slice never ends.
     - The precharge stays on WE's fall, and the selected gates are to let go sooner. The written
       bitline's lowest level after WE falls is held by its own row.
     - Own row ``write_release_kick`` (``rw``, tt and ff_hot, 1.98 V, at least -100 mV).
   * - R6-8
     - medium
     - A 6.3 pJ budget sits under the floor of this architecture, trimming the nominal plate would
       be undone by the graded release law, and cycle aims of 4 and 6 ns need time that only the
       guards, the plate-command lead or the boost window hold.
     - Budgets in the ledger against its printed floor; switch, segment and Nd sizes, the
       wordline pulse, the boost windows and the nominal plate kept as they were; cycle aims of
       5 ns at tt and 7 ns at ss_cold, 1.62 V.
     - ``runs/energy-ledger.md``, ``runs/min-period.md``.
   * - R6-9
     - low
     - An upper-half write after a lower-half access costs more than rated, because the lower
       half's select and precharge let go briefly.
     - Not built. The datasheet rates a write into the previous access's half.
     - ``write_energy`` (pending).
