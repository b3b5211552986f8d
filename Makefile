SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tuning line layout extracted rules check test signoff pending crossings clean

all: tuning

include rtl.mk

# TUNING SWEEP AT TT
tuning: rtl extracted
	$(SIGNOFF) sim signoff/vco.toml tuning --corner tt
	@cat build/signoff/vco.sim.tuning/spec/table.md

# LINE ALONE
line:
	$(SIGNOFF) sim signoff/vco.toml line --corner tt

# DRAWN CORE
# The script also writes the wiring estimate that ip/vco_core_wiring.spice must equal.
layout: build/layout/vco_core.gds

build/layout/vco_core.gds: layout/vco_core.py
	$(PYTHON) layout/vco_core.py

# Magic's netlist of the core, with the fingers of each device merged so that the
# whole-VCO benches run at schematic speed. Every capacitance is kept.
extracted: build/layout/vco_core_extracted.spice

build/layout/vco_core_extracted.spice: build/layout/vco_core.gds layout/merge.py ip/vco_core.spice ip/varactor_pair.spice ip/band_bank.spice
	$(SIGNOFF) extract signoff/vco_core.toml
	$(PYTHON) layout/merge.py build/extracted/vco_core.spice $@

# LU.b and the wide-line spacing rules, measured by our own script
rules: layout
	$(PYTHON) layout/rules.py build/layout/vco_core.gds

# CI
check: rtl test rules signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout extracted
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# CROSSINGS, OUTSIDE CI
# A bench that fails at a crossing must still be recorded, so the runs may fail.
CROSSING_CORNERS := fast_cold,fast_hot_low,slow_bcs,fast_wcs
LOGIC_CORNERS    := logic_low,logic_high

crossings: rtl extracted
	-$(SIGNOFF) sim -j 8 --samples 0 --out build/crossings/corners --corner $(CROSSING_CORNERS) \
	  signoff/vco_crossings.toml stress tuning startup powerdown
	-$(SIGNOFF) sim -j 2 --samples 0 --out build/crossings/logic --corner $(LOGIC_CORNERS) \
	  signoff/vco_crossings.toml wakeup
	$(PYTHON) benches/crossings.py build/crossings doc/crossings.rst

clean:
	rm -rf build
