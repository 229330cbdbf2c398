FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = chasp_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/chasp_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# The platform's power grid needs a core at least 54 um wide, which 20% of this design's cell area gives.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree
# The kit's Liberty limits fanout to 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill is placed after detailed routing, so it takes only the plain fill cells. A decap cell's own
# Metal1 reaches into the row, where it can meet a routed wire.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
