current_design escort_ctrl

# CLOCKS
set ref_period   [expr {1000.0 / 135}]
set fb_period    [expr {1000.0 / 160}]
set logic_period [expr {4 * $ref_period}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]

# clk_logic is created on the clock buffer that flow/clock_buffer.tcl places after divide[1]
create_generated_clock -name clk_logic -source [get_ports ref_clk] -divide_by 4 [get_pins clk_logic_buffer/X]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set flag_inputs [get_ports {win win_narrow}]
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set logic_outputs [get_ports {reg_rdata[*] vco_band[*] ilfd_band[*] bias_en cp_en lpf_hold dcc_en
  locked lol cal_done cal_fail}]

# Data inputs are driven by a kit buffer and outputs load 10 fF. clk_logic leaves as the host's
# clock and carries no output delay.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [concat $flag_inputs $host_inputs [get_ports rst_n]]
set_load 0.01 [all_outputs]

# Port budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set at_ref [at_mean_arrival ref_clk]
set at_logic [at_mean_arrival clk_logic]

# The PFD's flags change up to a phase error after the reference edge and enter two-flop
# synchronisers, so half a reference period is left for the wire to the first stage.
set_input_delay {*}$at_ref -max [expr {0.5 * $ref_period}] $flag_inputs
set_input_delay {*}$at_ref -min 0 $flag_inputs

# The host's registers run on clk_logic, and 30 % of its period covers their clock-to-output and
# the wire across the die.
set_input_delay {*}$at_logic -max [expr {0.3 * $logic_period}] $host_inputs
set_input_delay {*}$at_logic -min 0 $host_inputs

# Band codes and enables are taken by the analog blocks and reg_rdata by the host on clk_logic, and
# 30 % of its period covers the wire and the capturing flop's setup.
set output_max [expr {0.3 * $logic_period}]
set_output_delay {*}$at_logic -max $output_max $logic_outputs
set_output_delay {*}$at_logic -min 0 $logic_outputs

# SNAPSHOTS INTO CLK_LOGIC
proc register_pins {pattern pin} {
  get_pins -of_objects [get_cells $pattern] -filter "lib_pin_name == $pin"
}

# The snapshots load only when divide wraps, on the falling edge of clk_logic, so each one holds
# from two reference periods before a rising edge of clk_logic to two after it. Setup is checked
# from the reference edge two periods earlier and hold against the one two periods later.
set snapshots [register_pins {*_snap*} CLK]
set_multicycle_path -setup -start 2 -from $snapshots -to [get_clocks clk_logic]
set_multicycle_path -hold -start 3 -from $snapshots -to [get_clocks clk_logic]

# CROSSINGS
# fb_gray is a Gray count, so its bits must reach gray_meta within one fb period of each other.
set gray_from [register_pins {fb_gray[*]*} CLK]
set gray_to [register_pins {gray_meta[*]*} D]
set_max_delay -ignore_clock_latency $fb_period -from $gray_from -to $gray_to
set_false_path -hold -from $gray_from -to $gray_to

# beat toggles once a logic cycle into the two-flop synchroniser beat_sync[1:0], bounded to one
# fb period like the other single-bit crossings
set beat_from [register_pins {beat$*} CLK]
set beat_to [register_pins {beat_sync[0]*} D]
set_max_delay -ignore_clock_latency $fb_period -from $beat_from -to $beat_to
set_false_path -hold -from $beat_from -to $beat_to

# lost_toggle into the two-flop synchroniser lost_sync[1:0]
set lost_from [register_pins {lost_toggle*} CLK]
set lost_to [register_pins {lost_sync[0]*} D]
set_max_delay -ignore_clock_latency $fb_period -from $lost_from -to $lost_to
set_false_path -hold -from $lost_from -to $lost_to

# rst_n asserts asynchronously and is released through a synchroniser in each domain. The bound
# keeps the three releases within one fb period of each other.
set_max_delay -ignore_clock_latency $fb_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ref_lost reaches locked, lol and reg_rdata without the logic domain, which stops with the
# reference. The bound is one fb period on chip, on top of the output budget.
set lost_flag [register_pins {ref_lost*} CLK]
set_max_delay -ignore_clock_latency [expr {$output_max + $fb_period}] -from $lost_flag -to $logic_outputs
set_false_path -hold -from $lost_flag -to $logic_outputs
