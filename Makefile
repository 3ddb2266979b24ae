# slicesteer

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include rtl/rtl.mk

.PHONY: all packages tables sizing layout picture spectrum datasheet test pytest signoff ledger dac sweeps sweep-fast-cold sweep-static-fast-hot crossed clean

all: rtl tables

# Python packages of the measurement code, the layout script and the tests
packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest gdstk

# gm/ID and delay tables from ngspice sweeps
tables: build/tables/nfet_01v8_tt.csv

build/tables/nfet_01v8_tt.csv: slicesteer/tables.py
	$(PYTHON) -m slicesteer.tables --out build/tables

# sizes of every block from the tables and the budgets
sizing: tables
	$(PYTHON) -m slicesteer.sizing --tables build/tables

# the whole DAC at typical: tone, power and the output spectrum
dac: packages rtl layout
	$(SIGNOFF) sim signoff/slicesteer.toml tone --corner typical --samples 0 --out build/dac
	cp build/dac/spec/tone/typical/spectrum.png build/spectrum.png
	@echo "spectrum written to build/spectrum.png"

# the core's and the latches' layouts, drawn again on every run so that sign-off never reads a stale GDS
layout:
	$(PYTHON) layout/core.py
	$(PYTHON) layout/latch.py

# the pictures of the core's layout and of the four latches side by side in the documentation
picture: layout
	$(PYTHON) layout/picture.py
	$(PYTHON) layout/picture.py --gds build/gds/slicesteer_latch{8,4,2,1}.gds --out doc/latch_layout.png

# the output spectrum in the documentation, from the tone bench at typical
spectrum: packages rtl layout
	$(SIGNOFF) sim signoff/slicesteer.toml tone --corner typical --samples 0 --out build/spectrum
	cp build/spectrum/spec/tone/typical/spectrum.png doc/spectrum_typical.png
	@echo "spectrum written to doc/spectrum_typical.png"

# the datasheet's plots from the last sign-off run (make signoff first)
datasheet: packages picture
	$(PYTHON) -m slicesteer.datasheet --run build/signoff/slicesteer --out doc

# the tests: own measurement code, then sign-off of every configuration
# pytest runs beside the sign-off, and its report is printed once it ends
test: packages rtl layout
	@mkdir -p build/logs; \
	echo "$(PYTHON) -m pytest -q (report in build/logs/pytest.log)"; \
	$(PYTHON) -m pytest -q > build/logs/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff & checks=$$!; \
	wait $$tests; tests_status=$$?; cat build/logs/pytest.log; \
	wait $$checks; checks_status=$$?; \
	[ $$tests_status -eq 0 ] && [ $$checks_status -eq 0 ]

pytest:
	$(PYTHON) -m pytest -q

# The whole DAC's configuration starts first, and every other one once its spec
# check has ended, on three cores, beside its planted faults, which leave most
# cores idle. Each line is marked with its configuration's name.
MAIN_CONFIG := signoff/slicesteer.toml
signoff: rtl layout
	@mkdir -p build/logs; \
	rm -f build/logs/slicesteer.log; \
	echo "signoff run $(MAIN_CONFIG)"; \
	( set -o pipefail; $(SIGNOFF) run $(MAIN_CONFIG) 2>&1 | sed -u "s/^/slicesteer: /" | tee build/logs/slicesteer.log ) & \
	main=$$!; pids="$$main"; \
	until grep -Eq "^slicesteer: [A-Z]+ +spec " build/logs/slicesteer.log 2>/dev/null || ! kill -0 $$main 2>/dev/null; do \
		sleep 5; \
	done; \
	for config in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		( set -o pipefail; $(SIGNOFF) run -j 3 $$config 2>&1 | sed -u "s/^/$$name: /" ) & pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status

# core-minutes of every bench of the last sign-off run, for the README's ledger
# The flow script runs the stock flow on two cores, and the agreement bench its
# tone deck beside the model.
ledger:
	$(PYTHON) -m slicesteer.ledger build/signoff --cores flow=2 --cores agreement=2

# longer runs, recorded in doc/sweeps.rst: every bench at ff, 1.98 V, -40 C, res low,
# and the 20-draw static run at fast_hot
sweeps: sweep-fast-cold sweep-static-fast-hot

sweep-fast-cold: rtl layout
	@mkdir -p build/sweeps
	@for bench in static step tone function latch; do \
		$(SIGNOFF) sim signoff/slicesteer.toml $$bench --corner fast_hot --at temp=-40 --samples 0 --out build/sweeps/fast_cold_$$bench \
			| tee build/sweeps/fast_cold_$$bench.txt || exit 1; \
	done

sweep-static-fast-hot: rtl layout
	@mkdir -p build/sweeps
	$(SIGNOFF) sim signoff/slicesteer.toml static --corner fast_hot --samples 20 --out build/sweeps/static_fast_hot \
		| tee build/sweeps/static_fast_hot.txt

# each block's shortest bench at the crossed corners (sweeps/crossed.toml), and
# the full-scale step on the schematic at every corner against the kick budget
CROSSINGS := slow_cold_high_supply,fast_hot_low_supply,slow_hot_passives_low,fast_hot_passives_high
crossed: rtl layout
	@mkdir -p build/sweeps
	$(SIGNOFF) sim sweeps/crossed.toml latch bias step static --corner $(CROSSINGS) --samples 0 \
		--out build/sweeps/crossed | tee build/sweeps/crossed.txt
	$(SIGNOFF) sim sweeps/crossed.toml step --corner typical,slow_cold,slow_hot,fast_hot,$(CROSSINGS) --samples 0 \
		--schematic --out build/sweeps/crossed_schematic | tee build/sweeps/crossed_schematic.txt

clean:
	rm -rf build
