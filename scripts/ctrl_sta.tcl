# Timing of the routed control logic at one corner

# Read the final database with one Liberty view
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(STA_LIB)
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)

# Write the time unit, then the worst paths of the check
set check $::env(STA_CHECK)
set report $::env(STA_REPORT)
puts "ctrl_sta: $check paths with [file tail $::env(STA_LIB)] into $report"
set out [open $report w]
puts $out [format "time_unit_ns %.6g" [expr {[sta::unit_scale time] * 1e9}]]
close $out
report_checks -path_delay $check -group_path_count 20 -endpoint_path_count 1 -digits 4 >> $report
report_worst_slack -$check -digits 4 >> $report
