CONFIG := signoff/sram16x16.toml
comma := ,
RECORDS := benches/records.toml
CORNER ?= tt
BENCH ?= rw
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# A whole-macro run holds about 3.5 GB, so parallel runs are limited by memory as well as cores.
JOBS ?= $(shell python3 -c "import os; gib = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; print(max(1, min(os.cpu_count(), int(gib // 4))))")

.PHONY: setup main test pytest signoff sim decks pattern16 sequencing-ramp setup-hold wmargin-nominal bist-bench bist-reset flow clean

setup:
	python3 -m pip install --no-cache-dir -q -r requirements.txt

# the rw bench at the typical corner and 1.8 V, with its figures
main: setup decks layout
	signoff sim $(RECORDS) rw_once --corner tt --out build/main

test: setup pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: decks layout model
	@set -e; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config; done

# one bench at one corner, e.g. make sim BENCH=wmargin CORNER=snfp_cold AT=vdd=1.4,lowrange=1
sim: decks layout
	signoff sim -j $(JOBS) $(CONFIG) $(BENCH) --corner $(CORNER) $(foreach setting,$(subst $(comma), ,$(AT)),--at $(setting))

decks:
	python3 benches/gen_decks.py

# all 16 words written and read back at tt; the table is kept, failures too
pattern16: decks layout
	mkdir -p runs
	signoff sim $(RECORDS) pattern16 --corner tt --out build/pattern16 2>&1 | tee runs/pattern16.log
	python3 -m meas.record build/pattern16/spec/pattern16/tt/post.log runs/pattern16.md \
	  "pattern16: 16 distinct words at tt" \
	  "Schematic, bench pattern16 at tt (1.8 V, 27 C, RANGE low), made by make pattern16."

# 16 words written at 1.80 V, VDD ramped to 1.40 V and back with RANGE raised and dropped in
# idle cycles, then all words read back at tt; the table is kept, failures too
sequencing-ramp: decks layout
	mkdir -p runs
	signoff sim $(RECORDS) sequencing --corner tt --out build/sequencing 2>&1 | tee runs/sequencing-ramp.log
	python3 -m meas.record build/sequencing/spec/sequencing/tt/post.log runs/sequencing-ramp.md \
	  "sequencing-ramp: RANGE toggled across a VDD ramp, all words read back at tt" \
	  "Extracted write-assist core (the rest schematic), bench sequencing at tt (27 C): 16 words written at 1.80 V with RANGE low, VDD ramped to 1.40 V in idle cycles, RANGE raised at 1.40 V and dropped before VDD returns to 1.80 V, then all 16 words read back; made by make sequencing-ramp."

# setup and hold of A, D, WEN and CEN at tt and ss_cold, both ranges' supplies
setup-hold: layout
	mkdir -p runs
	signoff sim -j $(SWEEP_JOBS) $(RECORDS) setuphold --corner tt,ss_cold --at vdd=1.80,1.62,1.40 --out build/setuphold 2>&1 | tee runs/setup-hold.log
	python3 -m meas.setup_hold --record build/setuphold runs/setup-hold.md

# the write at the hardest corner of the nominal range, where the boost is attenuated
wmargin-nominal: decks layout
	mkdir -p runs
	signoff sim -j $(JOBS) $(CONFIG) wmargin --corner snfp_cold --at vdd=1.62,1.98 --at lowrange=0 \
	  --samples 40 --out build/wmargin-nominal 2>&1 | tee runs/wmargin-nominal.log

# self-test controller testbenches, logs in build/bist and build/bist_reset
bist-bench:
	benches/bist.sh bist

bist-reset:
	benches/bist.sh bist_reset

# the self-test controller through OpenROAD-flow-scripts, into build/flow
flow:
	flow/run.sh build/flow

clean:
	rm -rf build

# Recorded sweeps through signoff sim. Tables go to build/sweep-work unless a recorded run
# gives RECORD=runs.
RECORD ?= build/sweep-work
SWEEP_WORK := build/sweep-work
SWEEP_JOBS ?= 2
SWEEP_CORNERS ?= tt ss_cold ff_hot snfp_cold fnsp_hot
BOOST_LOW ?= 1.30 1.34 1.38 1.40 1.42 1.46 1.50 1.54 1.58
BOOST_NOMINAL ?= 1.62 1.66 1.70 1.74 1.78 1.82 1.86 1.90 1.94 1.98
MISMATCH_BENCH ?= core_mc
MISMATCH_SAMPLES ?= 40
PERIOD_STEPS ?= 5
PERIOD_CONDITIONS ?= tt:1.80:0:3.0:7.0 ss_cold:1.62:0:4.0:8.0 ss_cold:1.40:1:6.0:12.0
CROSS_BENCHES ?= core rsnm saoffset startup rw
# CORNER:VDD:LOWRANGE:STEP_PS; the sign-off deck's 100 ps against 20 ps at every corner, and a
# convergence ladder at tt
ACCESS_POINTS ?= tt:1.62:0:10 $(foreach c,$(SWEEP_CORNERS),$(c):1.40:1:20 $(c):1.62:0:20) tt:1.62:0:50 \
  $(foreach c,$(SWEEP_CORNERS),$(c):1.40:1:100 $(c):1.62:0:100)

MISUSE_SUPPLIES ?= 1.62 1.70 1.80 1.90 1.98

MODEL_RUN ?= build/signoff/sram16x16
MODEL_SOURCE ?= the signoff run in $(MODEL_RUN)

.PHONY: boost-sweep range-misuse core-mismatch min-period crossings model-curves access-step write-cycle energy-ledger

boost-sweep: layout
	python3 -m meas.boost_sweep --corners "$(SWEEP_CORNERS)" --low "$(BOOST_LOW)" --nominal "$(BOOST_NOMINAL)" \
	  --jobs $(SWEEP_JOBS) --work $(SWEEP_WORK)/boost-sweep --record $(RECORD)

# RANGE left high above the low range, as the datasheet forbids: the boost it gives
range-misuse: layout
	python3 -m meas.boost_sweep --name range-misuse --corners "$(SWEEP_CORNERS)" --low "$(MISUSE_SUPPLIES)" --nominal "" \
	  --jobs $(SWEEP_JOBS) --work $(SWEEP_WORK)/range-misuse --record $(RECORD)

# the model's access time and boost against VDD at every corner, from a signoff run's fitted coefficients
model-curves: model
	python3 -m meas.model_curves $(MODEL_RUN) --source "$(MODEL_SOURCE)" --work $(SWEEP_WORK)/model-curves --record $(RECORD)

core-mismatch: layout
	python3 -m meas.core_mismatch --bench $(MISMATCH_BENCH) --corners "$(SWEEP_CORNERS)" \
	  --samples $(MISMATCH_SAMPLES) --jobs $(SWEEP_JOBS) --work $(SWEEP_WORK)/core-mismatch --record $(RECORD)

min-period: decks layout
	python3 -m meas.min_period --conditions "$(PERIOD_CONDITIONS)" --steps $(PERIOD_STEPS) \
	  --jobs $(SWEEP_JOBS) --work $(SWEEP_WORK)/min-period --record $(RECORD)

# the rw bench's access time against the largest step of its transient, on copies of its deck
access-step: decks layout
	python3 -m meas.access_step --points "$(ACCESS_POINTS)" --jobs $(SWEEP_JOBS) \
	  --work $(SWEEP_WORK)/access-step --record $(RECORD)

# where the write cycle's time goes, extracted core against schematic, at the slowest nominal corner
WRITE_CONDITION ?= --corner ss_cold --vdd 1.62 --lowrange 0 --period 10
write-cycle: decks layout
	python3 -m meas.write_cycle $(WRITE_CONDITION) --work $(SWEEP_WORK)/write-cycle --record $(RECORD)

crossings: decks layout
	python3 -m meas.crossings --benches "$(CROSS_BENCHES)" --jobs $(SWEEP_JOBS) \
	  --work $(SWEEP_WORK)/crossings --record $(RECORD)

# where each picojoule of a write goes, block by block and phase by phase, extracted core against
# schematic, at the write_energy row's corner and supply; one whole-macro run at a time
energy-ledger: decks layout
	python3 -m meas.energy_ledger --work $(SWEEP_WORK)/energy-ledger --record $(RECORD)

# Layout of the write-assist core, drawn by klayout.db from its SPICE netlist (macro/wa_core.sp and the blocks).
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout:
	$(PYTHON_EXE) layout/wa_core.py build/gds/wa_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/wa_core.py build/gds/wa_core.gds --png doc/wa_core_layout.png

# the weakest accessed cell that still writes, with the assist and without it, at snfp_cold
.PHONY: assist-gain
assist-gain: decks layout
	python3 -m meas.assist_gain --jobs $(SWEEP_JOBS) --work $(SWEEP_WORK)/assist-gain --record $(RECORD)

# Real-number model and its sweep bench, built once for the model bench
MODEL_SOURCES := model/sram16x16_rnm.sv model/rnm_sweep.sv

.PHONY: model

model: build/model/rnm_sweep

build/model/rnm_sweep: $(MODEL_SOURCES)
	mkdir -p build/model/obj
	verilator --binary --timing -Wno-ZERODLY --top-module rnm_sweep -Mdir build/model/obj -o ../rnm_sweep $(MODEL_SOURCES)
