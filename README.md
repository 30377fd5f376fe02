# llaves-sram

llaves-sram is a 16-word by 16-bit single-port SRAM macro for SKY130, drawn from hand-written SPICE
on the kit's `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1`. Its write path pulls the selected bitline
to ground and then kicks it below ground through a MIM capacitor in each column (a capacitive
negative-bitline write assist). The boost is full in the low supply range (RANGE = 1, 1.40 to
1.60 V) and is cut back as VDD rises in the nominal range (RANGE = 0, 1.62 to 1.98 V), which keeps
the gate stress of the write path below 2.1 V.

```
        CLK CEN WEN A[3:0] D[15:0]                               RANGE
            |                                                      |
      +-----v------+ WLEN  +-----------+  WL[15:8]  +-----------------------------------+
      | inreg x21  |------>| decoder   |----------->| upper half, 8 x 16 (+ replicas)   |
      | ctrl       |       | wldriver  |  WL[7:0]   +---- prech x16, keepers ------------+
      | (self-timed|       |   x17     |-------+    | senseamp x16 (2:1 half select)   |--> Q[15:0]
      |  cycle)    |       +-----------+       |    | outlatch x16                      |
      +--+---+--+--+                           |    +---- prech x16, keepers ------------+
   PCHB,ISO,SAE  |  WE, HSEL, WD[15:0]         +--->| lower half, 8 x 16                |
                 |     +--------------------------+ +-----------------------------------+
                 +---->| wa_core: wdslice x17 (NBOOST, Cboost, Nd, segment devices,   |
                       | bit switches), plate driver, boost timing with Wbias          |<-- RANGE
                       +---------------------------------------------------------------+
```

The array is split into an upper half (words 8 to 15) and a lower half (words 0 to 7), each
column having a half-bitline pair in each half. Precharge, sense amplifiers and the write-assist
core sit between the halves, so every bitline carries eight cells.

## Results

The macro's figures below come from the clean-clone run of `.ci/run` whose table is
`runs/signoff-table.md`. Every one is from the schematic. The write-assist core is drawn
(`layout/wa_core.py`) and passes DRC and LVS in `signoff/wa_core.toml`, but its extracted netlist
is too slow to complete a write (see below), so the macro's benches still use the core's
schematic, and the rows that name the extracted core are held on the schematic for now. Rows
marked unmet stand in `signoff/pending`.

| row | specification | worst figure | where | status |
|---|---|---|---|---|
| read access, nominal range | at most 4.0 ns at 1.62 V | 2.21 ns | ss_cold | met (schematic core) |
| read access, low range | at most 9.0 ns at 1.40 V | 3.30 ns | ss_cold | met (schematic core) |
| boost at 1.40 V, low range | -150 to -300 mV | -295.7 mV (shallowest -220.5 mV) | ss_cold (ff_hot) | met (schematic core) |
| boost at 1.98 V, nominal range | no deeper than -100 mV | -30.3 mV | ss_cold | met (schematic core) |
| read SNM, 40 samples, mean | at least 50 mV | 309.8 mV | fnsp_hot, 1.40 V | met |
| read SNM, mean - 4 sigma | at least 50 mV | 273.3 mV (sigma 9.1 mV) | fnsp_hot, 1.40 V | met |
| boosted write, 40 samples | at least 20 % of the pulse left | 90.7 % | snfp_cold, 1.40 V | met |
| energy per 16-bit write | at most 7 pJ | 8.76 pJ | tt, 1.8 V | unmet |
| writes and reads, tt, nominal and low range | 0 errors | 0 | every corner | met |
| Wbias start-up | at most 100 ns | 42.8 ns | tt | met |
| model, self-test bench, reset test, flow | | not built | | unmet |
| stretch: boosted write at 1.30 V | at least 20 % | 92.7 % | ff_hot | met |
| stretch: cell leakage | at most 1 nA per bit | 0.25 nA | ff_hot, 1.62 V | met |

Rows of the project's own:

| row | bound | worst figure | where |
|---|---|---|---|
| split on SA and SAB as SAE rises, nominal range | at least 120 mV | 277.5 mV | fnsp_hot, 1.62 V |
| the same, low range | at least 120 mV | 216.9 mV | ss_cold, 1.40 V |
| sense-amplifier offset sigma, 40 samples | at most 10 mV | 6.1 mV | ss_cold, 1.40 V |
| power-up with the cycle latch set | 0 errors | 0 | tt |
| core bench boost, every written bitline, 1.40 V | -150 to -300 mV | -296.2 mV | ss_cold |
| core bench, weakened cell's boost, 1.40 V | -150 to -300 mV | -154.5 mV | ff_hot |
| core bench, weakened cell's pulse left | at least 20 % | 62.6 % | ff_hot |
| core bench, weakened cell's bitline after its flip | at most 30 mV | -4.2 mV | snfp_cold |
| core bench boost at 1.62 V (tt, ss_cold, snfp_cold) | -250 to -80 mV | -120.4 mV | snfp_cold |
| core bench boost at 1.98 V | no deeper than -100 mV | -17.2 mV | ss_cold |
| boost at 1.80 V against 1.62 V | no deeper | 2.06 mV deeper | fnsp_hot (unmet, also ff_hot) |
| boost at 1.98 V against 1.80 V | at most 15 mV deeper | 1.98 mV | ss_cold |
| unselected cells after six boosted writes | 0 flips | 0 | ff_hot, 1.60 V |
| core bench boost, 40 samples, 1.40 V | -150 to -300 mV | -301.8 mV | ss_cold (unmet) |
| weakened cell's boost, 40 samples, 1.40 V | -150 to -300 mV | -307.7 mV | ss_cold (unmet, also -145.6 mV at ff_hot) |
| core bench boost, 40 samples, 1.98 V | no deeper than -100 mV | -17.7 mV | ss_cold |

The drawn core (231.6 by 96.5 um, slice pitch 8.42 um, each slice drawn with its switches beside
their gate drivers so that the nets held at the boost node carry 2 to 9 fF) still carries more
wiring than its drivers were sized for: WEI 94 fF, SU, SUB, SL and SLB 79 to 94 fF and WS0
65 fF, from Magic's extraction in the `signoff run signoff/wa_core.toml` of `.ci/run`. Simulated
extracted there, its clamp and WDONE do not return before WE falls at any corner, so its row
`core_boost_low` gives no value, and is listed. Extracted trial copies with larger drivers, Nd's
gate drained to VSS before the plate edge and a larger low-range capacitor meet that row at all
five corners (-217 to -255 mV), but not yet the weak column's and the nominal range's rows; `doc/notes/wacore-drawn-loads.md` gives each trial.

The boost sweep (`runs/boost-sweep.md`, schematic) shows the attenuation as a step: at tt the
boost is -122 mV at 1.66 V and -13 mV at 1.70 V. The crossings (`runs/crossings.md`) are inside
their rows except at ff with the MIM capacitors high, where the boost at 1.40 V reaches
-307 mV in the core bench and -313.5 mV in `rw`.

The shortest clock period with no error in `rw` (`runs/min-period.md`, schematic, a bisection of
five trials per condition) is 3.69 ns at tt and 1.80 V, 5.56 ns at ss_cold and 1.62 V, and
8.75 ns at ss_cold and 1.40 V in the low range; the longest failing trials were 3.50, 5.38 and
8.50 ns.

`make core-mismatch` (`runs/core-mismatch.md`, schematic, 40 fixed-seed samples at every corner)
keeps every written bitline inside its window at 1.40 V in the low range except at ss_cold, where
14 of 40 samples reach past -300 mV (deepest -302.1 mV), and at 1.98 V the deepest sample is
-17.8 mV. The run without mismatch is not part of that target and is listed as not run.

The clean-clone `.ci/run` of revision a432f93 took 28.6 minutes of wall time on 8 cores
(124 CPU-minutes). One single-sample core-bench run takes about 25 CPU-seconds on the schematic,
and on the extracted core about 40 CPU-seconds after a two-minute extraction. On a 2-core machine
the run would take about 2.5 times as long.

## Operation

A rising CLK with CEN low starts a cycle. The input flops take A, D and WEN, precharge is
released, and one wordline rises together with the replica wordline. In a read the replica
bitline fires the sense enable, the selected half's column latches resolve, and Q changes only
then. In a write the write-assist core pulls the bitline to be written to ground, waits for the
edge-cell replica bitline to reach ground, and then drops the plates of the boost capacitors. The
cycle ends by itself (self-timed), and precharge returns before the next clock.

| pin | direction | function |
|---|---|---|
| CLK | in | rising edge starts a cycle; the benches use 8 ns in the nominal range and 12 ns in the low range |
| CEN | in | chip enable, active low, sampled at CLK rise |
| WEN | in | 0 writes, 1 reads, sampled at CLK rise |
| A[3:0] | in | word address; A3 selects the upper half |
| D[15:0] | in | write data, sampled at CLK rise |
| Q[15:0] | out | read data into 10 fF; holds through write and idle cycles |
| RANGE | in | static: 0 for the nominal range (1.62 to 1.98 V), 1 for the low range (1.40 to 1.60 V) |
| VDD, VSS | supply | one supply for the array and the periphery |

After power-up, at least one clock with CEN high must come before the first access, because it
clears the cycle latch whatever state it woke up in. RANGE must be low whenever VDD is above
1.60 V, so VDD is lowered before RANGE rises and RANGE falls before VDD rises.

## Write assist

Each column has its own boost node (NBOOST), a pull-down Nd that holds it at ground, and a
boost capacitor in two parts. A write pulls the selected half-bitline to ground through the
segment device, the bit switch and Nd. A replica column, loaded like a data half-bitline and
held in a fighting state by its edge cell, shows when the bitlines have reached ground. Its
detector sets a fire latch that stays set until WE falls, and the edges follow from it:

| edge | path | low range | nominal range |
|---|---|---|---|
| Nd released | the release stage (`release`), which a bias current pulls up, then the WS0 line and each slice's gate driver | full current | the current falls as VDD rises, so the release slips behind the plate command |
| plate falls | the plate gate drives, NAND gates of the replica slice's own Nd gate (`ndr`) and a command node latched until WE falls | fired by `ndr`, so the plate cannot fall while Nd conducts; both plate lines, hard edge | the first of `ndr` and the plate command (`platecmd`, six stages after the fire latch); PLATE only (14.6 fF a column), slower edge; PLATEL (18.4 fF) is held at VDD |
| Nd clamps again | three stages from the PLATE line (`reclamp`) | holds the bitline at ground until the wordline falls | the same |
| WDONE | one NAND with WE after the clamp | ends the write | the same |

When Nd lets go, its gate is emptied to VSS through a pair gated by WS0 and PLATE, so the gate's
charge does not land on the boost node; once the plate falls, a keeper carries the gate down with
the boost node. The bias for the release stage is a reference current less a mirror of a
four-NFET stack's current, turned onto a PMOS diode (WBIAS). The stack conducts once VDD clears a
threshold, so above its knee the release current drops to a floor and Nd drains most of the kick.
On the extracted core the boost is -138 to -156 mV at 1.62 V at tt and the cold corners, and
-16 to -18 mV at 1.98 V, against -216 to -255 mV at 1.40 V in the low range. The knee is steep,
so the change happens within one 60 mV step (`doc/notes/wacore-attenuation-order.md`).

## Tools

The project needs these tools on the machine, as they are installed on the `chip` machines:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only SIGNOFF PASS on its last line is signed off (SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`) |
| ngspice 45 | every bench |
| SKY130A under `$PDK_ROOT` | device models and the kit buffer `sky130_fd_sc_hd__buf_2` used by the benches |
| Python 3 with numpy, matplotlib and pytest | measurements, sweep tables and plots, and their tests (`requirements.txt`, installed by `make setup`) |
| KLayout's Python module (`$PYTHON_EXE`) | `layout/wa_core.py`, which draws the write-assist core |

## Commands

```
make main     # the typical-corner rw run: writes and reads at 1.8, 1.62, 1.98 and 1.40 V, prints its figures
make test     # pytest, then `signoff run` on every configuration in signoff/ (what .ci/run calls)
```

Other targets:

| target | what it does |
|---|---|
| `make sim BENCH=wmargin CORNER=snfp_cold AT=vdd=1.4,lowrange=1` | one bench at one corner |
| `make decks` | rewrites the generated whole-macro decks |
| `make layout`, `make layout-png` | draws the write-assist core into `build/gds/wa_core.gds`, and its picture `doc/wa_core_layout.png` |
| `make pattern16` | writes and reads back all 16 words at tt, recorded under `runs/` |
| `make wmargin-nominal` | the 40-sample write margin at snfp_cold in the nominal range |
| `make boost-sweep` | the core bench from 1.30 to 1.98 V at every corner, a table and a plot |
| `make crossings` | each block's shortest bench at the crossings outside the locked corners |
| `make core-mismatch` | the core bench with 40 mismatch samples at every corner, 1.40 and 1.98 V |
| `make min-period` | the shortest clock at which `rw` has no error, by a fixed number of bisection steps |

The last four write to `build/sweep-work/` unless `RECORD=runs` is given, and record failures too.

## Repository

| folder | content |
|---|---|
| `macro/` | one block per file, each a SPICE subcircuit; `sram16x16.sp` is the top and `array.sp` the array hierarchy |
| `layout/` | `wa_core.py`, the klayout.db script that draws the write-assist core from its netlist |
| `benches/` | ngspice testbenches; `gen_decks.py` writes the whole-macro decks (`rw`, `wmargin`, `energy`, `powerup`, `pattern16`) |
| `meas/` | Python measurements run after the benches |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations (`sram16x16.toml` for the macro, `wa_core.toml` for the drawn core), their locked limits and `pending` |
| `doc/` | `design_review.rst` and the design notes in `notes/` |
| `runs/` | results recorded by make targets |
