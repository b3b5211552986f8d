SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tuning line layout extracted rules check test signoff pending crossings tone tuning-long wakeup-sweep model-params figures clean

all: tuning

include rtl.mk
include flow/flow.mk

# TUNING SWEEP AT TT
tuning: extracted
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
# The tests run beside the sign-off, which keeps every core busy until its end.
check: rtl rules
	@$(MAKE) --no-print-directory -j2 test signoff
	@$(MAKE) --no-print-directory pending

test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because the faults at the end of the
# longest leave most cores idle. Each log is printed whole once all have ended.
signoff: rtl layout extracted
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# CROSSINGS, OUTSIDE CI
# A bench that fails at a crossing must still be recorded, so the runs may fail.
CROSSING_CORNERS := fast_cold,fast_hot_low,slow_bcs,fast_wcs,fast_hot_logic_low
LOGIC_CORNERS    := logic_low,logic_high

crossings: extracted
	-$(SIGNOFF) sim -j 8 --samples 0 --out build/crossings/corners --corner $(CROSSING_CORNERS) \
	  signoff/vco_crossings.toml stress tuning startup powerdown
	-$(SIGNOFF) sim -j 2 --samples 0 --out build/crossings/logic --corner $(LOGIC_CORNERS) \
	  signoff/vco_crossings.toml wakeup
	$(PYTHON) benches/crossings.py build/crossings doc/crossings.rst

# TONE CHECK, OUTSIDE CI
# A 1 mV tone at 10 MHz in series with TAILBIAS at tt, code 4, one Vtune a run:
# the dynamic conversion that the phase-noise estimate's static one must match
# within 3 dB.
tone: extracted
	$(SIGNOFF) sim -j 3 --samples 0 --out build/tone --corner tt \
	  --at vtune_mv=200,600,1000 signoff/vco.toml tone

# LONG TUNING RUN AND WAKE-UP SWEEP, OUTSIDE CI
# The tuning bench's worst point run to 60 ns against its 8 ns read, and the
# wake-up bench over code and Vtune at the slow corners, which chose its points.
tuning-long: extracted
	$(SIGNOFF) sim --samples 0 --out build/tuning_long --corner fast_hot \
	  --at code=0 --at vtune_mv=200 signoff/vco.toml tuning_long

wakeup-sweep: extracted
	-$(SIGNOFF) sim -j 8 --samples 0 --out build/wakeup_sweep --corner slow_cold,slow_hot \
	  --at code=0,7 --at vtune_mv=200,300,600,1000 signoff/vco.toml wakeup

# MODEL PARAMETERS AND DATASHEET FIGURES, FROM THE LAST SIGNOFF RUN
# The committed parameter files and figures are copies of what that run wrote.
SIGNOFF_RUN  ?= build/signoff/vco
MODEL_CORNERS := tt slow_cold slow_hot fast_hot

model-params:
	@for corner in $(MODEL_CORNERS); do \
	  cp $(SIGNOFF_RUN)/spec/model/$$corner/params.txt model/params/$$corner.txt || exit 1; \
	done
	@echo "copied the model parameters of $(MODEL_CORNERS) from $(SIGNOFF_RUN)"

figures: layout
	$(PYTHON) doc/figures.py --run $(SIGNOFF_RUN) --gds build/layout/vco_core.gds --out doc/figures

clean:
	rm -rf build
