FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = escort_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/escort_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)escort_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)clock_buffer.tcl

# Two cores, because signoff runs eight benches side by side on eight
export NUM_CORES = 2

export CORE_UTILIZATION = 35

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired after the tree on port budgets from the built tree. The flow unsets SDC_FILE
# after synthesis, so the hook reads the SDC under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export CTRL_SDC_FILE = $(SDC_FILE)
