# Droop logic flow settings

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = droop_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/droop_logic.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Read the SystemVerilog with Yosys' built-in slang frontend
export SYNTH_HDL_FRONTEND = slang

# Repair both corners with the platform's slow and fast Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.10
export SETUP_SLACK_MARGIN = 0.05

# Size the core
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# Keep clock tree leaves within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cell grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
# Fillers go in after detailed routing, where a decap's Metal1 could meet a route unchecked.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
export NUM_CORES ?= 2
