SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tuning line check test signoff pending crossings clean

all: tuning

include rtl.mk

# TUNING SWEEP AT TT
tuning: rtl
	$(SIGNOFF) sim signoff/vco.toml tuning --corner tt
	@cat build/signoff/vco.sim.tuning/spec/table.md

# LINE ALONE
line:
	$(SIGNOFF) sim signoff/vco.toml line --corner tt

# CI
check: rtl test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# CROSSINGS, OUTSIDE CI
# A bench that fails at a crossing must still be recorded, so the runs may fail.
CROSSING_CORNERS := fast_cold,fast_hot_low,slow_bcs,fast_wcs
LOGIC_CORNERS    := logic_low,logic_high

crossings: rtl
	-$(SIGNOFF) sim -j 8 --samples 0 --out build/crossings/corners --corner $(CROSSING_CORNERS) \
	  signoff/vco_crossings.toml stress tuning startup powerdown
	-$(SIGNOFF) sim -j 2 --samples 0 --out build/crossings/logic --corner $(LOGIC_CORNERS) \
	  signoff/vco_crossings.toml wakeup
	$(PYTHON) benches/crossings.py build/crossings doc/crossings.rst

clean:
	rm -rf build
