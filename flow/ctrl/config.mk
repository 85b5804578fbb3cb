# Corner bank and mode control, ORFS configuration

# Take every path from this file's own folder, because ORFS runs from $FLOW_HOME.
CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)

export DESIGN_NAME = ctrl
export PLATFORM = ihp-sg13g2

# sources
export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# library corners
# Repair at both corners, with a small hold margin so that the slack after extraction stays positive.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
# The grid's TopMetal1 stripes have a 75.6 um pitch, and a core under about 70 um a side fails
# the grid, so the core is 80.64 x 79.38 um (168 sites, 21 rows). Its corner lies on the site
# and row grid, and the margin of about 18 um holds the core ring.
export DIE_AREA = 0 0 115.2 117.18
export CORE_AREA = 17.28 18.9 97.92 98.28
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/tracks.tcl

# clock tree
# Keep each clock net within the fanout limit of 8 that Liberty sets on every net.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(CTRL_FLOW_DIR)/fill.tcl

# Place fillers before detailed routing, which then routes around them. Leave out the platform's
# decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# reports
export POST_FINAL_REPORT_TCL = $(CTRL_FLOW_DIR)/corner_slack.tcl
