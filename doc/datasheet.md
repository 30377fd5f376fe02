# sram16x16 datasheet

The sram16x16 macro is a 16-word by 16-bit single-port SRAM for SKY130 with one supply. It runs
in two supply ranges chosen by a static RANGE pin: the nominal range, 1.62 to 1.98 V, and a low
range, 1.40 to 1.60 V, meant for the idle state of the logic around it. Writes use a capacitive
negative-bitline assist. In each column a MIM capacitor kicks the written bitline below ground once
it has been pulled to ground, which lets a weak cell flip at low supply. The kick (the boost) is
full in the low range and is cut back as VDD rises in the nominal range, so that the write path's
gates never see more than 2.1 V.

Every figure below names the run that made it and whether it comes from the schematic, from the
extracted layout of the write-assist core (the rest of the macro is schematic), or from the
real-number model. "CI run" means the clean-clone run of `.ci/run` whose table is
`runs/signoff-table.md` (revision 1a7af07). Of the records under `runs/`, `energy-ledger.md`,
`min-period.md` and `write-cycle.md` come from this revision's circuits. The others (access step,
boost sweep, core mismatch, crossings, assist gain, range misuse, sequencing, setup and hold,
model curves) were made on earlier revisions, before WE got its stronger driver and the write
path its faster recovery, and were not run again. The corners are those of the sign-off:

| corner | process | temperature | role |
|---|---|---|---|
| tt | typical | 27 C | typical |
| ss_cold | slow NMOS, slow PMOS | 0 C | slowest read and write |
| ff_hot | fast NMOS, fast PMOS | 85 C | leakage, read disturb |
| snfp_cold | slow NMOS, fast PMOS | 0 C | hardest write |
| fnsp_hot | fast NMOS, slow PMOS | 85 C | hardest read stability |

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | a rising edge starts a cycle |
| CEN | in | chip enable, active low, sampled at the CLK rise; high gives an idle cycle |
| WEN | in | 0 writes, 1 reads, sampled at the CLK rise |
| A[3:0] | in | word address, sampled at the CLK rise |
| D[15:0] | in | write data, sampled at the CLK rise |
| Q[15:0] | out | read data, rated into 10 fF; changes only in read cycles |
| RANGE | in | static supply range: 0 for the nominal range, 1 for the low range |
| VDD, VSS | supply | one supply for the array and the periphery |

## Operation

Each rising CLK edge samples CEN, WEN, A and D. The macro then times its own cycle: a read raises
one wordline, fires the sense amplifiers from a replica column and opens the output latch, so Q moves
once, one access time after the edge, and then holds. A write raises the wordline, pulls one
bitline of every column to ground and boosts it below ground, then ends on its own once the plate of
the boost capacitors has fallen. Idle cycles (CEN high) and writes leave Q unchanged.

The macro has no reset. After the supply comes up, one idle clock (CEN high) must come before the
first access. It brings the cycle latch and the bitlines to their precharged state from whatever
state the ramp left (the `powerup` bench of the CI run: a ramp with the cycle latch set and every
bitline low, one idle clock, then writes and reads with 0 errors at tt). Writes in the nominal
range get the boost shown under Write assist only once the release bias has settled, 100 ns
after VDD has, as after a change of range. Earlier writes still complete, with a boost of about
-13 mV on the extracted core (the first two writes of the `rw` bench at ss_cold and 1.62 V, 2 and 18 ns after its start,
`runs/write-cycle.md`).

## Operating conditions

| parameter | RANGE = 0 (nominal) | RANGE = 1 (low) |
|---|---|---|
| VDD | 1.62 to 1.98 V | 1.40 to 1.60 V |
| temperature | 0 to 85 C | 0 to 85 C |
| Q load | 10 fF | 10 fF |
| input edges | 100 ps, from a sky130_fd_sc_hd buffer | 100 ps |
| clock period, at least | 8 ns | 12 ns |

### Changing the supply range

RANGE selects how the write assist is timed, so it must match VDD whenever a write can happen.
Going to the low range, the macro must be idle (CEN high), VDD is lowered to 1.60 V or less, and
only then RANGE is raised. Going back, RANGE is dropped first, then VDD is raised, and the first write
must wait 100 ns after VDD has settled, because the release bias (Wbias) settles within that time
(42.8 ns at tt in the CI run's `startup` bench, from the supply ramp or from RANGE falling). Reads
may follow at once.

`make sequencing-ramp` (`runs/sequencing-ramp.md`, extracted core, tt) checks this at tt: 16 words
are written at 1.80 V, VDD ramps to 1.40 V in idle cycles, RANGE is raised at 1.40 V and dropped
again before VDD returns to 1.80 V, and all 16 words read back with 0 errors.

RANGE = 1 above 1.60 V is outside the datasheet. The assist then runs at full strength at the
higher supply (`make range-misuse`, `runs/range-misuse.md`, extracted core, core bench):

| VDD with RANGE = 1 | boost, deepest corner (ss_cold) | gate stress | boost, shallowest corner (ff_hot) |
|---|---|---|---|
| 1.62 V | -292 mV | 1.91 V | -247 mV |
| 1.80 V | -320 mV | 2.12 V | -269 mV |
| 1.98 V | -346 mV | 2.33 V | -291 mV |

From 1.80 V up at ss_cold the boost reaches the -320 mV that the low range allows at 1.60 V, and
VDD plus its depth passes the design's 2.1 V limit across the write path's gates. The flipping
column's cell still flips at every point, so a misuse does not show up as a failed write, only as
stress on the write path.
RANGE = 0 below 1.62 V writes with an attenuated boost and is characterised, not guaranteed.

## Timing

All times are from the CLK pin and to the Q pins, both at half the supply.

Read access time, CLK rise to valid Q into 10 fF, worst read of the CI run's `rw` bench (extracted
write-assist core, the rest schematic):

<!-- generated: access -->
| corner | 1.62 V, RANGE = 0 (ns) | 1.40 V, RANGE = 1 (ns) |
|---|---|---|
| tt | 1.85 | 2.55 |
| ss_cold | 2.24 | 3.32 |
| ff_hot | 1.55 | 2.04 |
| snfp_cold | 1.87 | 2.65 |
| fnsp_hot | 1.79 | 2.42 |
<!-- end generated: access -->

The specification allows 4.0 ns at 1.62 V and 9.0 ns at 1.40 V.

The sign-off deck limits the transient's time step to 100 ps, which makes every edge of the path
land slightly late (`doc/notes/rw-time-step.md`), so the table above is on the safe side and
stands as the rating. `make access-step` (`runs/access-step.md`, extracted write-assist core, the
rest schematic) runs the same bench with a 20 ps step. At tt and 1.62 V a 10 ps step moves the
figure by only 7 ps more.

| corner | 1.62 V, 100 ps (ns) | 1.62 V, 20 ps (ns) | 1.40 V, 100 ps (ns) | 1.40 V, 20 ps (ns) |
|---|---|---|---|---|
| tt | 1.823 | 1.712 | 2.534 | 2.419 |
| ss_cold | 2.229 | 2.089 | 3.283 | 3.167 |
| ff_hot | 1.508 | 1.437 | 2.030 | 1.893 |
| snfp_cold | 1.846 | 1.727 | 2.630 | 2.482 |
| fnsp_hot | 1.782 | 1.685 | 2.404 | 2.299 |

Minimum clock period, from `make min-period` (`runs/min-period.md`, extracted write-assist core, the rest schematic): the `rw` bench
with its clock period bisected, a trial passing with 0 errors.

| condition | shortest passing period (ns) | longest failing period (ns) |
|---|---|---|
| tt, 1.80 V, RANGE = 0 | 4.375 | 4.25 |
| ss_cold, 1.62 V, RANGE = 0 | 6.125 | 6.0 |
| ss_cold, 1.40 V, RANGE = 1 | 7.688 | 7.5 |

The datasheet keeps an 8 ns clock in the nominal range and a 12 ns clock in the low range, which the
sign-off benches use, so the slowest case leaves 1.9 ns at ss_cold and 1.62 V. The write sets the
shortest clock. At ss_cold and 1.62 V WE falls 6.02 ns after CLK (`runs/write-cycle.md`), and a
clock shorter than that starts the next cycle while the write is still on. Before the write path
was made to let go at WE's fall and WE was given a stronger driver, the same search gave 5.75,
7.875 and 9.375 ns.

The write sets the cycle. `make write-cycle` (`runs/write-cycle.md`, ss_cold, 1.62 V, the `rw`
bench with the write path's nets saved) times each edge of the slowest write on the extracted core
and on the schematic. On the extracted core WDONE rises 4.62 ns after CLK (3.00 ns on the
schematic), WE falls 1.40 ns later, after the guard that lets the wordline fall first, and the
controller is free again at 6.22 ns (4.52 ns). Of the 1.62 ns that WDONE loses, 0.58 ns is the
nominal range's plate command and 0.27 ns the plate's fall, and the rest is shared out over WE,
the select lines, the replica bitline, the fire latch and the re-clamp, each loaded by its drawn
wiring.

The write path is back before the next clock. In the nominal range the plate command now falls
one stage after the fire latch, which itself clears one stage after WE, and the controller's done
lets go as WE falls. At ss_cold and 1.62 V the plate is back at VDD 1.82 ns after WE falls and the
re-clamp REC 2.40 ns after it, 8.42 ns after CLK (`runs/write-cycle.md`, extracted core), so a write
one clock after a write gets its full boost at the 8 ns clock: -146.6 mV, against -143.0 mV for the
write before it, in the same record (row `write_repeat_boost`, -250 to -80 mV). In the low range the plate is fired from the replica's
Nd gate instead, and every write of the `rw` bench at 12 ns reaches its full boost.

Setup and hold of the inputs to the CLK rise, from the `setuphold` bench (`runs/setup-hold.md`,
schematic input flops and controller). One data edge on every input at once is moved across the
clock edge in 25 ps steps. Setup holds when every flop takes the new value no more than 10 % later
than with early data, hold when every flop keeps the old value within 10 % of VDD. A negative time
means that the edge may come after the clock (setup) or before it (hold).

| corner | VDD | setup A, D, WEN (ps) | hold A, D, WEN (ps) | setup CEN (ps) | hold CEN (ps) |
|---|---|---|---|---|---|
| tt | 1.80 V | 4 | 143 | -21 | 118 |
| tt | 1.62 V | -3 | 166 | -3 | 141 |
| tt | 1.40 V | 28 | 237 | 3 | 213 |
| ss_cold | 1.80 V | 19 | 141 | -6 | 141 |
| ss_cold | 1.62 V | 32 | 189 | 7 | 164 |
| ss_cold | 1.40 V | 93 | 282 | 68 | 282 |

A, D and WEN go through the same flop on the same clock line, and their figures agree to the
bench's 25 ps step. The hold time is longer than the setup time because the clock reaches the flops
through the controller's two-stage clock buffer and each flop's own inverter, so every master
closes that much after the edge at the CLK pin. A source that launches on the same clock edge
must hold its outputs for 0.3 ns, as the self-test controller does.

## Write assist

The boost is the lowest voltage that a written bitline reaches below ground. In the CI run's `rw`
bench (every written bitline of the macro, extracted core):

<!-- generated: boost -->
| corner | 1.40 V, RANGE = 1 (mV) | 1.98 V, RANGE = 0 (mV) | gate stress at 1.98 V (V) |
|---|---|---|---|
| tt | -223 to -234 | -14 to -16 | 2.00 |
| ss_cold | -245 to -251 | -16 to -18 | 2.00 |
| ff_hot | -201 to -207 | -15 to -17 | 2.00 |
| snfp_cold | -214 to -228 | -15 to -16 | 2.00 |
| fnsp_hot | -230 to -236 | -17 to -20 | 2.00 |
<!-- end generated: boost -->

The specification asks for -150 to -300 mV at 1.40 V and for no deeper than -100 mV at 1.98 V.
"Gate stress" is VDD plus the boost's depth, which stays below 2.1 V.

![Boost against VDD](../runs/boost-sweep.png)

The boost against VDD at every corner is in `runs/boost-sweep.md` (`make boost-sweep`, extracted
core, core bench). In the low range it deepens steadily with VDD, from -202 mV at 1.30 V (ff_hot) to
-286 mV at 1.58 V (ss_cold). At ss_cold and 1.30 to 1.34 V, below the low range, WDONE does not
rise before WE falls in the core bench, so those points have no figure. In the nominal range it is a step. Below the step it is -137 to
-166 mV at the cold corners and tt, and above it -13 to -18 mV. The step lies between 1.66 and
1.70 V at tt, between 1.70 and 1.74 V at snfp_cold and between 1.74 and 1.78 V at ss_cold. At the
hot corners the boost is already attenuated at 1.62 V. In the nominal range the slowest cell of a
word still flips with about 90 % of the wordline pulse left at snfp_cold, at 1.62 and 1.98 V with 40
mismatch samples (`runs/wmargin-nominal.md`, schematic, recorded before the core was drawn). The step
is not the graded attenuation that the design aims at, and it stays open in `signoff/pending`.

### What the assist buys

`make assist-gain` (`runs/assist-gain.md`, extracted core, snfp_cold, low range) weakens the
accessed cell step by step, with a gate offset against the write on both pass gates and both
pull-ups, and finds the largest offset at which the write still completes, once with the assist
and once with it cut (each data slice's Nd held on and its capacitors tied to VDD, in a copy of
the extracted core). One sigma of the pass gate's threshold mismatch is 25.7 mV (a 40-sample
fixed-seed run of the `pgvt` bench at snfp_cold).

| VDD | largest offset that writes, with the assist | without the assist |
|---|---|---|
| 1.40 V | 512 mV (20.0 sigma) | 288 mV (11.2 sigma) |
| 1.30 V | 450 mV (17.5 sigma) | 250 mV (9.7 sigma) |

Up to about 250 mV of offset the cell flips before the plate falls and the assist plays no part, so
both copies give the same flip time. Beyond that the cell flips only when the boost arrives, about
1.9 ns after the wordline at 1.40 V and 2.6 ns at 1.30 V. Without the assist it never flips. The
wordline pulse is 2.90 ns at 1.40 V with the assist and 2.74 ns without it, because the cut
capacitors unload the plate line, but none of the failing points without the assist flips later in
the run either. Offsets are on both pass gates and both pull-ups at once, so the sigma figures
overstate how rare such a cell is.

![Flip time against the weakening](../runs/assist-gain.png)

## Power

From the CI run's `energy` and `leak` benches (extracted core, the rest schematic). The write cycle
flips all 16 bits, the read follows two idle cycles, and the idle current is the mean over a whole
idle cycle with the clock running at 8 ns.

<!-- generated: power -->
| figure | condition | value | unit |
|---|---|---|---|
| write, 16 bits flipped | tt, 1.80 V | 16.5 | pJ |
| read, 16 bits | tt, 1.80 V | 7.3 | pJ |
| idle cycle, clock running | tt, 1.80 V | 46.0 | uA |
| cell leakage, per bit | ff_hot, 1.62 V | 0.25 | nA |
<!-- end generated: power -->

The write figure is for a write into the half of the previous access, as in the energy bench, which
stays at word 0. A write into the upper half (A3 high) right after a lower-half access draws more,
because the lower half's segment select and precharge let go for a moment at the start of the write
and its half-bitlines are partly discharged and then recharged. A lower-half write after an
upper-half access does not pay this.

The write energy misses the specification's 7 pJ. `make energy-ledger` (`runs/energy-ledger.md`)
splits it by block and phase: the write-assist core draws 9.9 pJ of the 16.5 pJ (5.4 pJ on the
schematic), the data columns' precharge 2.1 pJ and the controller 2.0 pJ. What a write must swing at
today's device sizes, the plate, the selected gates, the select lines, WEI, the half-bitlines, the
wordline, the flops and the clock, already adds up to 7.27 pJ, so the row cannot be met without a
smaller floorplan or smaller switch devices. The energy bench writes once the release bias has
settled and brings the next cycle's data in during the write, as in a stream of writes. The row
stays open in `signoff/pending`.

## Self-test

`rtl/bist_marchc.sv` is a March C- controller that sits between the user's logic and the macro. While
idle it passes the user's CEN, WEN, A and D through. A rising edge on BIST_START makes it take the
pins and run the six March C- elements over solid words, one operation per clock: up w0, up r0 w1,
up r1 w0, down r0 w1, down r1 w0, up r0. It samples each read's Q at the next rising edge and
compares it one cycle later, so the access time must stay below one clock period. Its first
element writes on every clock, which the macro supports at the rated clock in both ranges. BIST_DONE rises 162 cycles after the edge
that samples BIST_START, together with BIST_PASS or BIST_FAIL, and BIST_FAIL_ADDR holds the first
failing address. `doc/bist.md` has its ports.

| port | direction | function |
|---|---|---|
| RST_N | in | asynchronous reset, active low |
| BIST_START | in | a rising edge starts one run |
| BIST_DONE | out | high from the end of a run to the next start |
| BIST_PASS, BIST_FAIL | out | result, valid while BIST_DONE is high |
| BIST_FAIL_ADDR[3:0] | out | first failing address |

Coverage, from the `bist` bench of the CI run (Verilator, around the real-number model, faults planted
in the model's storage by the bench): a clean memory passes, and stuck-at 0 and 1, transition up and
down, inversion coupling and idempotent coupling between words all fail with the right first address.
Solid words cannot see coupling between two bits of one word where the aggressor forces the value that
every write already gives the victim, so two such cases stay listed as misses. Data backgrounds for
intra-word coupling are a later mode. After reset, every output is known in every cycle (the
`bist_reset` bench in Icarus: 0 unknown outputs).

The controller goes through the stock OpenROAD flow on sky130hd at 5.75 ns, the macro's shortest
cycle at tt in an earlier `runs/min-period.md`. The macro now runs at 4.375 ns there, and the flow
has not been run at that clock. It uses a 5 % derate early and late, at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) libraries. In the CI run's `flow` bench:

<!-- generated: flow -->
| figure | value | unit |
|---|---|---|
| DRC and routing violations | 0 |  |
| derate, early and late | 5 | % |
| worst setup slack, slow | 0.407 | ns |
| worst hold slack, slow | 0.400 | ns |
| worst setup slack, fast | 1.517 | ns |
| worst hold slack, fast | 0.062 | ns |
<!-- end generated: flow -->

## Real-number model

`model/sram16x16_rnm.sv` behaves as the macro at its pins and gives the access time, the boost and
write success from VDD, RANGE and the corner's coefficients, which the `model` bench fits at each
corner from block simulations of the extracted core. The boost follows from the divider of the
drawn Cboost against the boosted load, less what Nd drains while its release lags the plate edge.
The lag follows the release current, which the model solves from the Wbias generator's reference,
stack, pull-up and diode currents, so the nominal-range step comes out where the stack takes the
reference. The access time is the control path, the cell's read current and the sense and output
stages, and a write succeeds when the flip time is shorter than the wordline pulse. The equations
and the fit are in `doc/notes/model-boost-step.md`.

The `model` bench fits at 1.40 and 1.60 V in the low range and at 1.62, 1.68, 1.74, 1.80, 1.86 and
1.98 V in the nominal range, and judges the model at 1.46, 1.54, 1.65, 1.71, 1.77 and 1.92 V, which
the fit never sees. In the CI run:

<!-- generated: model -->
| corner | largest boost error at the judged points (mV) |
|---|---|
| tt | 2.6 |
| ss_cold | 15.6 |
| ff_hot | 1.1 |
| snfp_cold | 22.8 |
| fnsp_hot | 1.3 |
<!-- end generated: model -->

The locked row allows 25 mV at every corner.

`make model-curves` (`runs/model-curves.md`) draws the model's access time against VDD with each
corner's coefficients from the CI run, beside the run's transistor figures:

![Access time against VDD](../runs/access-vdd.png)

The model's access time is calibrated on two blocks, the control path from CLK to the wordline
and the read column from the wordline to Q, and it matches their sum within 0.02 ns. Against the
whole macro it reads 0.01 to 0.03 ns below the `rw` bench run with a 20 ps step at 1.62 V and 0.03
to 0.06 ns below it at 1.40 V (2.07 against 2.09 ns at ss_cold and 1.62 V, 3.10 against 3.17 ns at
1.40 V, `runs/access-step.md`). The plot compares it with the sign-off figures, which sit 0.07 to
0.15 ns above the 20 ps ones. The model gives every write its boost however soon it follows the
last one, which the transistors now also do at the rated clock.
