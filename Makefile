# slicesteer

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include rtl/rtl.mk

.PHONY: all tables sizing test pytest signoff dac sweeps clean

all: rtl tables

# gm/ID and delay tables from ngspice sweeps
tables: build/tables/nfet_01v8_tt.csv

build/tables/nfet_01v8_tt.csv: slicesteer/tables.py
	$(PYTHON) -m slicesteer.tables --out build/tables

# sizes of every block from the tables and the budgets
sizing: tables
	$(PYTHON) -m slicesteer.sizing --tables build/tables

# the whole DAC at typical: tone, power and the output spectrum
dac: rtl
	$(SIGNOFF) sim signoff/slicesteer.toml tone --corner typical --samples 0 --out build/dac
	cp build/dac/spec/tone/typical/spectrum.png build/spectrum.png
	@echo "spectrum written to build/spectrum.png"

# the tests: own measurement code, then sign-off of every configuration
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: rtl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
