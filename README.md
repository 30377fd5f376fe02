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

The figures below come from the clean-clone run of `.ci/run` on revision 1a7af07, whose table is
`runs/signoff-table.md`. The datasheet (`doc/datasheet.md`) gives the macro as a user sees it, with
the figures of the same run and of the recorded make targets. The write-assist core is drawn (`layout/wa_core.py`) and every macro
bench simulates its extraction (Magic, capacitance only); the other blocks are schematics, which is
why signoff's table says "on the schematic" for every row. `signoff/wa_core.toml` signs off the
drawn core alone: DRC (KLayout and Magic), LVS, its planted layout fault and its locked row all
pass there (SIGNOFF PASS). Rows marked unmet stand in `signoff/pending`.

| row | specification | worst figure | where | status |
|---|---|---|---|---|
| read access, nominal range | at most 4.0 ns at 1.62 V | 2.24 ns | ss_cold | met |
| read access, low range | at most 9.0 ns at 1.40 V | 3.32 ns | ss_cold | met |
| boost at 1.40 V, low range (`rw`) | -150 to -300 mV | -250.6 mV (shallowest -200.9 mV) | ss_cold | met |
| boost at 1.40 V, the core alone (`signoff/wa_core.toml`) | -150 to -300 mV | -216 to -255 mV | every corner | met |
| boost at 1.98 V, nominal range | no deeper than -100 mV | -20.0 mV | fnsp_hot | met |
| read SNM, 40 samples, mean | at least 50 mV | 309.8 mV | fnsp_hot, 1.40 V | met |
| read SNM, mean - 4 sigma | at least 50 mV | 273.3 mV (sigma 9.1 mV) | fnsp_hot, 1.40 V | met |
| boosted write, 40 samples | at least 20 % of the pulse left | 90.4 % | snfp_cold, 1.40 V | met |
| energy per 16-bit write, into the half of the previous access | at most 7 pJ | 16.45 pJ | tt, 1.8 V | unmet |
| writes and reads, tt, nominal and low range | 0 errors | 0 | every corner | met |
| Wbias start-up | at most 100 ns | 42.8 ns | tt | met |
| model against the extracted core's boost, judged points | at most 25 mV | 22.75 mV | snfp_cold | met |
| self-test bench around the model | 0 failures | 0 (two listed misses) | | met |
| self-test reset test | 0 unknown outputs | 0 | | met |
| self-test flow: violations, derate | 0, at least 5 % | 0, 5 % | | met |
| self-test flow: setup and hold slack, slow and fast | at least 0 ns | setup 0.407 and 1.517 ns, hold 0.400 and 0.062 ns | | met |
| stretch: boosted write at 1.30 V | at least 20 % | 89.9 % | ff_hot | met |
| stretch: cell leakage | at most 1 nA per bit | 0.25 nA | ff_hot, 1.62 V | met |

Rows of the project's own, all on the core bench unless they say otherwise:

| row | bound | worst figure | where |
|---|---|---|---|
| split on SA and SAB as SAE rises, nominal range (`rw`) | at least 120 mV | 259.2 mV | ss_cold, 1.62 V |
| the same, low range | at least 120 mV | 207.4 mV | ss_cold, 1.40 V |
| sense-amplifier offset sigma, 40 samples | at most 10 mV | 6.1 mV | ss_cold, 1.40 V |
| power-up with the cycle latch set | 0 errors | 0 | tt |
| boost, every written bitline, 1.40 V | -150 to -300 mV | -255.2 mV | ss_cold |
| weakened cell's boost, 1.40 V | -150 to -300 mV | -92.8 mV | ff_hot (unmet, also snfp_cold) |
| weakened cell's pulse left | at least 20 % | no flip | ff_hot (unmet) |
| weakened cell's bitline after its flip | at most 30 mV | no value at ff_hot; 45 to 51 mV at tt and ss_cold in single-bench runs | (unmet) |
| Nd's lead over the low-range plate | 0 to 0.25 ns | 0.49 ns | ss_cold (unmet at every corner) |
| boost at 1.62 V (tt, ss_cold, snfp_cold) | -250 to -80 mV | -137.0 mV | snfp_cold |
| boost at 1.98 V | no deeper than -100 mV | -17.6 mV | ss_cold |
| boost at 1.80 V against 1.62 V | no deeper | 1.99 mV deeper | fnsp_hot (unmet, also ff_hot) |
| boost at 1.98 V against 1.80 V | at most 15 mV deeper | 2.09 mV | ss_cold |
| largest boost step between supplies 60 mV apart, 1.62 to 1.98 V | at most 60 mV | 150.9 mV | ss_cold (unmet, also tt, snfp_cold) |
| boost of a write one clock after a write (`rw`) | -250 to -80 mV | -146.0 mV | ss_cold, 1.62 V |
| written bitline's lowest level after WE falls (`rw`) | at least -100 mV | -0.6 mV | tt, 1.98 V (tt and ff_hot) |
| unselected cells after six boosted writes | 0 flips | 0 | ff_hot, 1.60 V |
| boost, 40 samples, 1.40 V | -150 to -300 mV | -263.1 mV | ss_cold |
| weakened cell's boost, 40 samples, 1.40 V | -150 to -300 mV | -83.5 mV | ff_hot (unmet) |
| boost, 40 samples, 1.98 V | no deeper than -100 mV | -18.0 mV | ss_cold |
| the model's boost at 1.40 V (`model`) | -270 to -180 mV | -234.9 mV | tt |
| read energy, 16 bits (measured, no bound) | | 7.30 pJ | tt, 1.8 V |
| idle current, clock running (measured, no bound) | | 46.0 uA | tt, 1.8 V |

The drawn core is 240.1 by 85.4 um with a slice pitch of 8.10 um (`make layout` on this
revision); the per-net wiring table in `doc/notes/wacore-drawn-loads.md` (2.61 pF; WEI 73.7 fF,
WS0 68.2 fF, PLATE 80.0 fF) is from an earlier round of the layout, and `runs/energy-ledger.md`
lists every switching net of the current extraction with its charge. The weakened cell of the core
bench, which writes only with the assist, is not written at ff_hot on the extracted core, and the
plate falls 0.3 to 0.5 ns after Nd's gate, not within 0.25 ns (`doc/notes/wacore-drawn-loads.md`).

The write energy is 16.45 pJ at tt and 1.8 V on the extracted core (9.78 pJ on the schematic
before the core was drawn, 17.0 pJ with the drawn core at first), for a write into the half of the
previous access. `runs/energy-ledger.md` splits it by block and phase: the core draws 9.94 pJ, the
data columns' precharge 2.09 pJ and the controller 2.03 pJ. What a write must swing at today's
device sizes already adds up to 7.27 pJ, above the specification's 7 pJ, so the row stays open after
three attempts on the extracted core (`doc/notes/energy-write.md`). A write into the upper half
right after a lower-half access draws more than the figure, because the lower half's segment select
and precharge let go for a moment at the start of the write.

The boost sweep (`runs/boost-sweep.md`, extracted core) shows the nominal-range attenuation as a
step: at tt the boost is -145.9 mV at 1.66 V and -13.7 mV at 1.70 V. At ss_cold and 1.30 to
1.34 V in the low range the write does not finish before WE falls in the core bench.

The shortest clock period with no error in `rw` (`runs/min-period.md`, extracted core) is 4.375 ns
at tt and 1.80 V, 6.125 ns at ss_cold and 1.62 V, and 7.688 ns at ss_cold and 1.40 V, so the 8 ns
nominal-range clock of the benches has 1.9 ns to spare at ss_cold. The write sets that cycle
(`runs/write-cycle.md`): at ss_cold and 1.62 V WDONE rises 4.62 ns after the clock on the extracted
core (3.00 ns on the schematic) and WE falls 1.40 ns later. The nominal-range plate and its
re-clamp are back 8.42 ns after the clock, before the next write needs them, so a write one clock
after a write gets its full boost at 8 ns (row `write_repeat_boost`).
On the extracted core every block's shortest bench holds its
rows at the crossings outside the locked corners (`runs/crossings.md`), including the MIM
capacitors at their high corner with fast transistors (-265.2 mV in the core bench at 1.40 V,
-260.5 mV in `rw`). With 40 mismatch samples the core bench's boost stays inside its windows at
every corner (`runs/core-mismatch.md`): -211.5 to -263.0 mV at 1.40 V and -15.5 to -18.1 mV at
1.98 V.

The real-number model follows the extracted core's boost within 2.4 mV at tt and 23.7 mV at
snfp_cold at supplies that its fit did not use. Its access time matches the two blocks it is
calibrated on within 0.02 ns, and the whole macro within 0.03 ns at 1.62 V and 0.06 ns at 1.40 V
once `rw` runs with a 20 ps time step (`runs/access-step.md`). The sign-off deck's 100 ps step
puts the whole macro's access times 0.07 to 0.15 ns late (`doc/notes/rw-time-step.md`), on the
safe side of the access rows.

With the assist, a cell whose pass gates and pull-ups are offset by 512 mV against the write still
writes at snfp_cold and 1.40 V, against 288 mV without it (`runs/assist-gain.md`). The sequencing
ramp reads back all 16 words (`runs/sequencing-ramp.md`).

The clean-clone `.ci/run` of revision 1a7af07, `make main` included, took 51.1 minutes of wall
time on 8 cores (210 CPU-minutes of user time), over the 30 minutes that CI aims at. The macro's
rows took 2418 s and its planted faults 392 s, most of it the half-area Cboost fault, which redraws
the core and reruns the model bench (about 8 CPU-minutes a corner). Each whole-macro run holds about 3.5 GB, so `make test`
runs at most one simulation per 4 GB of memory.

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

The project needs these tools on the machine:

| tool | version used | use |
|---|---|---|
| `signoff` | as installed | the project's sign-off; only SIGNOFF PASS on its last line is signed off (SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`) |
| ngspice | 45 | every bench |
| SKY130A under `$PDK_ROOT` | sky130A | device models and the kit buffer `sky130_fd_sc_hd__buf_2` used by the benches |
| Python 3 with numpy, scipy, matplotlib and pytest | 3.11 | measurements, the model's fit, sweep tables and plots, and their tests (`requirements.txt`, installed by `make setup`) |
| KLayout's Python module (`$PYTHON_EXE`) | 0.30 | `layout/wa_core.py`, which draws the write-assist core |
| Verilator | 5.046 (5 or later) | the real-number model (`make model`) and the self-test testbench |
| Icarus Verilog | 13.0 | the self-test controller's reset test |
| OpenROAD-flow-scripts (`$FLOW_HOME`) with Yosys, OpenROAD and KLayout | OpenROAD 26Q2, Yosys 0.69 | the self-test controller's flow on sky130hd (`flow/run.sh`) |

## Commands

```
make main     # the rw bench at tt and 1.8 V, extracted core: writes and reads, prints its figures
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
| `make energy-ledger` | the `energy` bench at tt and 1.8 V with each block on its own supply source, extracted core against schematic: energy by block and phase, the core's nets, the floor of the architecture and the block budgets |
| `make write-cycle` | each edge of a write in `rw` at ss_cold and 1.62 V, extracted core against schematic, and at a 10 ns clock |
| `make access-step` | `rw`'s access time with the sign-off deck's 100 ps largest step against 20 ps, at every corner |
| `make assist-gain` | the weakest cell written at snfp_cold with the assist and with it cut |
| `make range-misuse` | the core bench with RANGE high from 1.62 to 1.98 V at every corner |
| `make sequencing-ramp` | 16 words written, VDD ramped to 1.40 V and back with RANGE toggled, all read back, recorded under `runs/` |
| `make setup-hold` | setup and hold of the inputs at tt and ss_cold, recorded under `runs/` |
| `make model` | builds the real-number model's Verilator bench into `build/model/` |
| `make bist-bench`, `make bist-reset` | the self-test controller's testbench around the model, and its reset test |
| `make flow` | the self-test controller through the stock OpenROAD flow into `build/flow/` |

The sweeps from `make boost-sweep` to `make range-misuse` write to `build/sweep-work/` unless
`RECORD=runs` is given, and record failures too.

## Repository

| folder | content |
|---|---|
| `macro/` | one block per file, each a SPICE subcircuit; `sram16x16.sp` is the top and `array.sp` the array hierarchy |
| `layout/` | `wa_core.py`, the klayout.db script that draws the write-assist core from its netlist |
| `benches/` | ngspice testbenches; `gen_decks.py` writes the whole-macro decks (`rw`, `wmargin`, `energy`, `powerup`, `pattern16`) |
| `meas/` | Python measurements run after the benches |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations (`sram16x16.toml` for the macro, `wa_core.toml` for the drawn core), their locked limits and `pending` |
| `model/` | the real-number SystemVerilog model and its sweep bench |
| `rtl/` | the March C- self-test controller |
| `flow/` | the controller's OpenROAD flow script, configuration and constraints |
| `doc/` | the datasheet, `bist.md`, `design_review.rst` and the design notes in `notes/` |
| `runs/` | results recorded by make targets |
