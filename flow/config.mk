# Jorvane logic on asap7
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = jorvane_logic
export DESIGN_NICKNAME = jorvane_logic

# read the RTL with slang, the package first
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/, jorvane_pkg.sv jorvane_sync.sv jorvane_reset.sv \
  jorvane_search.sv jorvane_lockdet.sv jorvane_rail.sv jorvane_cfg.sv jorvane_heal.sv jorvane_ctrl.sv \
  jorvane_logic.sv)
export VERILOG_TOP_PARAMS = ICP_TABLE {"$(RTL_DIR)/icp_table.mem"}
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# synthesise for the slow corner, then time and repair both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 50

# floorplan
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.65

# reuse global routing's pin access in the detailed router
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

# write the worst slack at each corner, after global routing and in the final report
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/slack.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack.tcl
