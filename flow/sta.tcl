# DESIGN AT ONE CORNER
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# PATHS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}

# FIGURES
puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
