IVERILOG  ?= iverilog
VVP       ?= vvp
YOSYS     ?= yosys
VERILATOR ?= verilator

RTL_BUILD    := build/rtl
RTL_SOURCE   := rtl/vco_sequencer.sv
RTL_BENCH    := tb/vco_sequencer_tb.sv
MODEL_SOURCE := model/vco_model.sv
MODEL_PARAMS := model/params/tt.txt
MODEL_BENCH  := tb/vco_sequencer_model_tb.sv
BENCH_SHARED := tb/sequencer_bench.svh
MODEL_RUNNER := tb/run_sequencer.sh
MODEL_SMOKE  := tb/vco_model_smoke.sv

.PHONY: rtl rtl-sim rtl-model-sim rtl-lint rtl-synth

rtl: $(RTL_BUILD)/lint.pass $(RTL_BUILD)/vco_sequencer_tb.pass \
     $(RTL_BUILD)/vco_model_smoke.pass $(RTL_BUILD)/vco_sequencer_model_tb.pass $(RTL_BUILD)/vco_sequencer_synth.v

# ICARUS IMAGES

$(RTL_BUILD)/vco_sequencer_tb.vvp: $(RTL_BENCH) $(BENCH_SHARED) $(RTL_SOURCE)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -I tb -s vco_sequencer_tb -o $@ $(RTL_BENCH) $(RTL_SOURCE)

# TESTBENCH

# The log keeps the output of the last run, and the pass file exists only after a clean one.
define rtl_run_bench
	@rm -f $(RTL_BUILD)/vco_sequencer_tb.pass
	$(VVP) -n $(RTL_BUILD)/vco_sequencer_tb.vvp > $(RTL_BUILD)/vco_sequencer_tb.log
	@cat $(RTL_BUILD)/vco_sequencer_tb.log
	@grep -qx 'failures = 0' $(RTL_BUILD)/vco_sequencer_tb.log
	@grep -qx 'reset_unknowns = 0' $(RTL_BUILD)/vco_sequencer_tb.log
	@touch $(RTL_BUILD)/vco_sequencer_tb.pass
endef

rtl-sim: $(RTL_BUILD)/vco_sequencer_tb.vvp
	$(rtl_run_bench)

$(RTL_BUILD)/vco_sequencer_tb.pass: $(RTL_BUILD)/vco_sequencer_tb.vvp
	$(rtl_run_bench)

# TESTBENCH AROUND THE MODEL

# The runner is also the signoff bench, so make and signoff build the same image.
define rtl_run_model_bench
	@rm -f $(RTL_BUILD)/vco_sequencer_model_tb.pass
	$(MODEL_RUNNER) $(RTL_BUILD)
	@grep -qx 'failures = 0' $(RTL_BUILD)/vco_sequencer_model_tb.log
	@grep -qx 'reset_unknowns = 0' $(RTL_BUILD)/vco_sequencer_model_tb.log
	@touch $(RTL_BUILD)/vco_sequencer_model_tb.pass
endef

rtl-model-sim:
	$(rtl_run_model_bench)

$(RTL_BUILD)/vco_sequencer_model_tb.pass: $(MODEL_RUNNER) $(MODEL_BENCH) $(BENCH_SHARED) $(RTL_SOURCE) $(MODEL_SOURCE) $(MODEL_PARAMS)
	$(rtl_run_model_bench)

# VERILATOR

# The model's output clock waits for a half period computed at run time, which is
# never zero, so Verilator need not schedule zero delays.
VERILATOR_TIMING := --timing --no-sched-zero-delay

define rtl_run_lint
	@mkdir -p $(RTL_BUILD)
	@rm -f $(RTL_BUILD)/lint.pass
	$(VERILATOR) --lint-only -Wall --top-module vco_sequencer $(RTL_SOURCE)
	$(VERILATOR) --lint-only -Wall $(VERILATOR_TIMING) --top-module vco_model $(MODEL_SOURCE)
	@touch $(RTL_BUILD)/lint.pass
endef

rtl-lint:
	$(rtl_run_lint)

$(RTL_BUILD)/lint.pass: $(RTL_SOURCE) $(MODEL_SOURCE)
	$(rtl_run_lint)

$(RTL_BUILD)/verilator/vco_model_smoke: $(MODEL_SMOKE) $(RTL_SOURCE) $(MODEL_SOURCE)
	$(VERILATOR) --binary -Wall $(VERILATOR_TIMING) -j 2 --Mdir $(RTL_BUILD)/verilator \
	  --top-module vco_model_smoke -o vco_model_smoke $(MODEL_SMOKE) $(RTL_SOURCE) $(MODEL_SOURCE)

# The run stops on $fatal unless a frequency came out and outp toggles at it.
$(RTL_BUILD)/vco_model_smoke.pass: $(RTL_BUILD)/verilator/vco_model_smoke $(MODEL_PARAMS)
	@rm -f $@
	$(RTL_BUILD)/verilator/vco_model_smoke > $(RTL_BUILD)/vco_model_smoke.log
	@cat $(RTL_BUILD)/vco_model_smoke.log
	@grep -q '^freq_hz = ' $(RTL_BUILD)/vco_model_smoke.log
	@touch $@

# SYNTHESIS

define rtl_run_synth
	@mkdir -p $(RTL_BUILD)
	@rm -f $(RTL_BUILD)/vco_sequencer_synth.v
	$(YOSYS) -q -l $(RTL_BUILD)/vco_sequencer_synth.log \
	  -p "read_slang $(RTL_SOURCE); synth -top vco_sequencer; check -assert; stat; write_verilog -noattr $(RTL_BUILD)/vco_sequencer_synth.v"
endef

rtl-synth:
	$(rtl_run_synth)

$(RTL_BUILD)/vco_sequencer_synth.v: $(RTL_SOURCE)
	$(rtl_run_synth)
