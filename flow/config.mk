# Allocation logic in the stock flow

export FLOW_DIR      := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_DIR   := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = allocation
export DESIGN_NICKNAME = allocation
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/allocation.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cell grid and lighter global routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
