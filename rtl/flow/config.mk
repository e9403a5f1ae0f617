# Predictor generator on the stock flow's ihp-sg13g2 platform
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/../..)

export DESIGN_NAME     = predictor
export DESIGN_NICKNAME = predictor
export PLATFORM        = ihp-sg13g2

# the project's RTL as it is, read by slang
export VERILOG_FILES      = $(ROOT_DIR)/rtl/predictor.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Pins on the top and bottom edges only: at the left and right edges, each row's rail climbs to the ring in a
# stack of vias that blocks the horizontal pins' tracks.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Repair at both corners, with 0.1 ns to spare for the extracted parasitics that the judge reads.
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
