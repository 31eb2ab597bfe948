# One corner a session: with both corners loaded, clk_logic's latency up to the divider takes the
# slow corner's delays at the fast corner too.
set corner $::env(FLOW_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# REPORT
set report $::env(REPORTS_DIR)/timing_$corner.rpt
set partial $report.partial
file delete -force $report $partial

proc section {file title} {
  set channel [open $file a]
  puts $channel "\n== $title"
  close $channel
}

section $partial "setup slack by path group"
report_checks -path_delay max -format slack_only -digits 4 >> $partial
section $partial "hold slack by path group"
report_checks -path_delay min -format slack_only -digits 4 >> $partial
section $partial "clock periods (ns)"
set channel [open $partial a]
foreach clock [all_clocks] {
  puts $channel "[get_name $clock] [get_property $clock period]"
}
close $channel

section $partial "worst setup paths"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} >> $partial
section $partial "worst hold paths"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} >> $partial
section $partial "check_setup"
check_setup -verbose >> $partial
file rename $partial $report
