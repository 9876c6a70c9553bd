export DESIGN_NAME = window_counter
export PLATFORM = ihp-sg13g2

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_DESIGN_DIR)/../rtl/window_counter.sv)
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# CORNERS
# The stock flow repairs one corner unless both are listed.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Metal1 to Metal5 on the cells' grid (0.48 um sites, 0.42 um pin pitch)
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# CLOCK TREE
# The kit's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill goes in after detailed routing, where decap cells are not clean, so it has none.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
