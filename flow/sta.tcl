# Post-route timing at one corner: FLOW_RESULTS, FLOW_CORNER, FLOW_LIB, FLOW_SDC, FLOW_REPORT
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_parasitic_annotation

# 5 % on every cell and net delay, clock paths included
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations [sta::max_fanout_violation_count]"
close $report
