# one corner a session, so that no latency mixes the corners
set corner $::env(TIMING_CORNER)
set key [string toupper $corner]

foreach lib $::env(${key}_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(${key}_RCX_RULES)

set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1

# figures go last, so that a report cut short has none
set report $::env(REPORTS_DIR)/7_timing_$corner.rpt
check_setup -verbose > $report
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set out [open $report a]
puts $out [format "setup_slack_ns = %.4f" $setup]
puts $out [format "hold_slack_ns = %.4f" $hold]
close $out
