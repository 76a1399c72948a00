FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = dsm_ctrl
export DESIGN_NICKNAME = dsm_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/dsm_ctrl.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# both timing corners repaired, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.65
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# the platform's tracks miss the cells' grid, which made the router slow
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# the clock tree under the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/figures.tcl
