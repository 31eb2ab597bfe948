foreach library $::env(TYPICAL_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Power is given with the reference and fb at 125 MHz, so clk_logic runs at 31.25 MHz, and with
# OpenSTA's default switching activity.
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
create_clock -name fb_clk -period 8.0 [get_ports fb_clk]
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/power_typical.rpt
set partial $report.partial
file delete -force $report $partial
report_clock_properties > $partial
report_power -digits 4 >> $partial
file rename $partial $report
