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

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.60

# write the routed design's worst slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack.tcl
