SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tuning check test rtl-check signoff pending clean

all: tuning

include rtl.mk

# TUNING SWEEP AT TT
tuning: rtl
	$(SIGNOFF) sim signoff/vco.toml tuning --corner tt

# CI
check: rtl-check test signoff pending

rtl-check: rtl
	$(MAKE) rtl-sim

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
