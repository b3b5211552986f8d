current_design vco_sequencer

# CLOCK
set clk_period 25
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_clock_uncertainty -setup 0.2 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# wake and rst_n come from control registers across the chip in the clk_ref
# domain, so they get 40% of the period for the long route and at least 1 ns
# of clock-to-output and wire. The enables drive only the VCO's switches beside
# the block and nothing samples them, so 40% of the period simply bounds how
# late they settle.
set control_inputs [get_ports {wake rst_n}]
set enables [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $enables

set_input_delay -max [expr 0.4 * $clk_period] -clock clk_ref $control_inputs
set_input_delay -min 1.0 -clock clk_ref $control_inputs
set_output_delay -max [expr 0.4 * $clk_period] -clock clk_ref $enables
set_output_delay -min 0.0 -clock clk_ref $enables
