FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = vco_sequencer
export DESIGN_NICKNAME = vco_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)../rtl/vco_sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

export NUM_CORES ?= 2

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Pins go on the top and bottom edges. On the left and right they sit beside the
# ring's via stacks down to the Metal1 rails, where the detailed router took over
# a minute to clear a short.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The platform's tracks miss the cells' pin grid of 0.48 um in x and 0.42 um in y.
# Global routing holds back 30% of each layer, where the platform holds back 5%.
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# CORNERS
# Repair against both corners at once, so that hold is fixed at the fast one.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FINISH
# No decap cells: the fill goes in after detailed routing, and decaps placed
# there are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
