FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing is repaired at both corners and 100 ps past zero, because the flow repairs on estimated
# parasitics while the figures come from extraction.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# The Liberty fanout limit of 8 holds on the clock tree too. Leaf clusters are kept to 8 sinks, and
# a buffer every 50 um keeps the root at 4 (with 100 um it drove 16).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Tracks follow the cells' grid of 0.48 by 0.42 um, because the platform's own miss it and slow the router.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill cells, without decap cells, go in before detailed routing, so that the router works around them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
