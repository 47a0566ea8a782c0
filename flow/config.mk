export DESIGN_NAME = kardix_trim
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/kardix_trim.sv
export SDC_FILE      = $(FLOW_DIR)/kardix_trim.sdc

# full SystemVerilog front end
export SYNTH_HDL_FRONTEND = slang

# repair and time both Liberty extremes of vddd
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
# hold is repaired with 100 ps to spare at the fast corner
export HOLD_SLACK_MARGIN = 0.1

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
