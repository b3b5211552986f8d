IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

RTL_BUILD  := build/rtl
RTL_SOURCE := rtl/vco_sequencer.sv
RTL_BENCH  := tb/vco_sequencer_tb.sv

.PHONY: rtl rtl-sim rtl-synth

rtl: $(RTL_BUILD)/vco_sequencer.vvp $(RTL_BUILD)/vco_sequencer_tb.pass $(RTL_BUILD)/vco_sequencer_synth.v

# ICARUS IMAGES

# The cosimulation image holds the sequencer alone, because the d_cosim shim takes the
# first top-level module as the device.
$(RTL_BUILD)/vco_sequencer.vvp: $(RTL_SOURCE)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s vco_sequencer -o $@ $(RTL_SOURCE)

$(RTL_BUILD)/vco_sequencer_tb.vvp: $(RTL_BENCH) $(RTL_SOURCE)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s vco_sequencer_tb -o $@ $(RTL_BENCH) $(RTL_SOURCE)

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
