# Final timing at one corner

read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# summary and worst paths
set report $::env(TIMING_REPORT)
sta::redirect_file_begin $report
puts "corner $::env(CORNER_NAME)"
puts "liberty [file tail $::env(CORNER_LIBERTY)]"
puts "derate early 0.95 late 1.05"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end
