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

RESULTS_TABLE

## Tools

The project needs these tools on the machine, as they are installed on the `chip` machines:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only SIGNOFF PASS on its last line is signed off (SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`) |
| ngspice 45 | every bench |
| SKY130A under `$PDK_ROOT` | device models and the kit buffer `sky130_fd_sc_hd__buf_2` used by the benches |
| Python 3 with numpy and pytest | measurements and their tests (`requirements.txt`, installed by `make setup`) |

## Commands

```
make main     # the typical-corner rw run: writes and reads at 1.8, 1.62, 1.98 and 1.40 V, prints its figures
make test     # pytest, then `signoff run` on every configuration in signoff/ (what .ci/run calls)
```

Other targets: `make sim BENCH=wmargin CORNER=snfp_cold AT=vdd=1.4,lowrange=1` runs one bench at one
corner, `make decks` rewrites the generated whole-macro decks, and `make pattern16` writes and reads
back all 16 words at the typical corner and records the result under `runs/`.

## Repository

| folder | content |
|---|---|
| `macro/` | one block per file, each a SPICE subcircuit; `sram16x16.sp` is the top and `array.sp` the array hierarchy |
| `benches/` | ngspice testbenches; `gen_decks.py` writes the whole-macro decks (`rw`, `wmargin`, `energy`, `powerup`, `pattern16`) |
| `meas/` | Python measurements run after the benches |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `doc/` | `design_review.rst` and the design notes in `notes/` |
| `runs/` | results recorded by make targets |
