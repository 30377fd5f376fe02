CONFIG := signoff/sram16x16.toml
RECORDS := benches/records.toml
CORNER ?= tt
BENCH ?= rw
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# A whole-macro run holds about 3.5 GB, so parallel runs are limited by memory as well as cores.
JOBS ?= $(shell python3 -c "import os; gib = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; print(max(1, min(os.cpu_count(), int(gib // 4))))")

.PHONY: setup main test pytest signoff sim decks pattern16 wmargin-nominal clean

setup:
	python3 -m pip install --no-cache-dir -q -r requirements.txt

# typical-corner rw run and its figures
main: setup decks
	signoff sim -j $(JOBS) $(CONFIG) rw --corner tt

test: setup pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: decks
	@set -e; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config; done

# one bench at one corner, e.g. make sim BENCH=wmargin CORNER=snfp_cold AT=vdd=1.4,lowrange=1
sim: decks
	signoff sim -j $(JOBS) $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

decks:
	python3 benches/gen_decks.py

# all 16 words written and read back at tt; the table is kept, failures too
pattern16: decks
	mkdir -p runs
	signoff sim $(RECORDS) pattern16 --corner tt --out build/pattern16 2>&1 | tee runs/pattern16.log
	python3 -m meas.record build/pattern16/spec/pattern16/tt/post.log runs/pattern16.md \
	  "pattern16: 16 distinct words at tt" \
	  "Schematic, bench pattern16 at tt (1.8 V, 27 C, RANGE low), made by make pattern16."

# the write at the hardest corner of the nominal range, where the boost is attenuated
wmargin-nominal: decks
	mkdir -p runs
	signoff sim -j $(JOBS) $(CONFIG) wmargin --corner snfp_cold --at vdd=1.62,1.98 --at lowrange=0 \
	  --samples 40 --out build/wmargin-nominal 2>&1 | tee runs/wmargin-nominal.log

clean:
	rm -rf build
