SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tuning line check test signoff pending clean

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

clean:
	rm -rf build
