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

# Synthesis for area: the generator's paths have slack to spare at 100 MHz, and every gate it saves is one that
# no longer switches.
export ABC_AREA = 1

# No buffer on a port: each input drives its few gates straight from the macro's own pins and latches, and each
# PRED output drives its two pred-line buffers from the register's own output.
export DONT_BUFFER_PORTS = 1

# floorplan and placement: a dense core keeps the nets short
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70

# Pins on the top and bottom edges only: at the left and right edges, each row's rail climbs to the ring in a
# stack of vias that blocks the horizontal pins' tracks.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Repair at both corners, with 0.1 ns to spare for the extracted parasitics that the judge reads.
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Liberty's fanout limit of 8 binds the clock tree too. The tree is built of the smallest buffer: its largest
# leaf drives eight flip-flops' clock pins over a few tens of micrometres.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_1

# tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
