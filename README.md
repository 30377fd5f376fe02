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

Every figure below is from the schematic (no block is drawn yet), from the sign-off run that
`.ci/run` made on a fresh clone of these circuits; `runs/signoff-table.md` holds that run's table.
Rows marked unmet stand in `signoff/pending`.

| row | specification | worst figure | where | status |
|---|---|---|---|---|
| read access, nominal range | at most 4.0 ns at 1.62 V | 2.14 ns | ss_cold | met |
| read access, low range | at most 9.0 ns at 1.40 V | 3.15 ns | ss_cold | met |
| boost at 1.40 V, low range | -150 to -300 mV | -198 mV (deepest -247 mV) | ff_hot (ss_cold) | met |
| boost at 1.98 V, nominal range | no deeper than -100 mV | -48 mV | ss_cold | met |
| read SNM, 40 samples, mean | at least 50 mV | 309.8 mV | fnsp_hot, 1.40 V | met |
| read SNM, mean - 4 sigma | at least 50 mV | 273.3 mV (sigma 9.1 mV) | fnsp_hot, 1.40 V | met |
| boosted write, 40 samples | at least 20 % of the pulse left | 90.7 % | snfp_cold, 1.40 V | met |
| energy per 16-bit write | at most 7 pJ | 9.0 pJ | tt, 1.8 V | unmet |
| writes and reads, tt | 0 errors | 0 | tt, 1.8 V | met |
| writes and reads, nominal range | 0 errors | 0 | every corner, 1.62 and 1.98 V | met |
| writes and reads, low range | 0 errors | 0 | every corner, 1.40 V | met |
| Wbias start-up | at most 100 ns | 22.2 ns | ss_cold | met |
| model against the core's boost | at most 25 mV | not built | | unmet |
| self-test bench, reset test, flow | 0 failures, 0 unknowns, no violation, slack >= 0 | not built | | unmet |
| stretch: boosted write at 1.30 V | at least 20 % | 91.1 % | ff_hot | met |
| stretch: cell leakage | at most 1 nA per bit | 0.25 nA | ff_hot, 1.62 V | met |

Rows of the project's own:

| row | bound | worst figure | where |
|---|---|---|---|
| bitline split at SAE, every read and column, nominal range | at least 120 mV | 1311 mV | ff_hot, 1.62 V |
| the same, low range | at least 120 mV | 1181 mV | ff_hot, 1.40 V |
| sense-amplifier offset sigma, 40 samples | at most 10 mV | 6.1 mV | ss_cold, 1.40 V |
| power-up with the cycle latch set, then writes and reads | 0 errors | 0 | tt |
| core bench boost, flipping and non-flipping column | -150 to -300 mV | -203 to -253 mV | every corner, 1.40 V |

The boost in the nominal range is a step rather than a slope in VDD (-32 to -37 mV at 1.62 V at
most corners, -297 mV at ss_cold), which the model will need to follow; it is listed in
`signoff/pending`.

One `rw` run at ss_cold and 1.40 V took 4.3 CPU-minutes and one `wmargin` sample 1.1
CPU-minutes (wall time of single-threaded ngspice runs, four at once on 8 cores). The whole
sign-off run in CI took 24 minutes of wall time with five runs at a time on 8 cores and 24 GB
(`JOBS` in the Makefile). On a 2-core machine it would take about 2.5 times as long.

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
detector sets a fire latch that stays set until WE falls, and every later edge starts from that
latch:

| edge | path from the latch | low range | nominal range |
|---|---|---|---|
| Nd released | a release stage that a bias current pulls up, then the WS0 line and each slice's gate driver | full current, ahead of the plate | current falls as VDD rises, so the release slips behind the plate edge |
| plate falls | four inverters, WS1B and the plate drivers | both plate lines, hard edge | PLATE only (10 fF a column), about 0.3 ns edge; PLATEL (15 fF) is held at VDD |
| Nd clamps again | five long-channel stages after WS1B | holds the bitline at ground until the wordline falls | the same |
| WDONE | two stages after the clamp | ends the write | the same |

The bias for the release stage is a reference current less a mirror of a four-NFET stack's
current, turned onto a PMOS diode (WBIAS). The stack conducts once VDD clears a threshold, so
above its knee the release current drops to a floor and Nd drains most of the kick. On the
schematic core bench the boost is about -120 to -145 mV at 1.62 V at tt and the cold corners and
about -16 mV at 1.98 V everywhere, against -230 to -300 mV at 1.40 V in the low range. The
knee is steep, so most of that change happens within 0.2 V of VDD
(`doc/notes/wacore-attenuation-order.md`).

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
