current_design escort_ctrl
create_clock -name ref_clk -period 7.4074 [get_ports {ref_clk}]
create_clock -name fb_clk -period 6.2500 [get_ports {fb_clk}]
set_timing_derate -cell_delay -late 1.1000\
    [get_cells {clk_logic_buffer}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
