# Tuner flow settings

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = tuner
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/tuner.sv
export SDC_FILE           = $(FLOW_DIR)/tuner.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and report both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repair hold with margin
# The repair sees estimated wires, before detailed routing and extraction, so it aims 0.1 ns
# above zero.
export HOLD_SLACK_MARGIN = 0.1

# Size the core
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Build the clock tree within the fanout limit
# Liberty allows a fanout of 8 on every net, the clock tree's too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' own grid
# The platform's tracks miss the cells' pitch, so the tracks and the layer adjustment come from here.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report slack and unrouted nets
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final.tcl
