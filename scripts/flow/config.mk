# sequencer through the stock flow on ihp-sg13g2
FLOW_DIR := $(dir $(DESIGN_CONFIG))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl

# A site of padding on each side of every cell leaves Metal2 room at the Metal1 pins,
# which halved the time of pin access and detailed routing.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Leaves and the root must respect the Liberty fanout limit of 8, which binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
export OR_SEED = 17
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)route_check.tcl

# Decap cells break rule M1.b in the kit's DRC deck, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
