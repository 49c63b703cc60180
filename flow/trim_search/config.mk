export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_search.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/trim_search/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Repair sees both Liberty corners, not only the typical one the platform loads by default.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/trim_search/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/trim_search/fastroute.tcl

# Filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
