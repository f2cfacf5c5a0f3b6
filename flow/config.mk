# ------------------------------------------------------------------------------------------
# config.mk
# OpenROAD flow settings for the error correction
# ------------------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# Design
export DESIGN_NAME        = dec
export DESIGN_NICKNAME    = dec
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/dec.sv
export SDC_FILE           = $(FLOW_DIR)/dec.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6

# Clock tree
# The kit's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Routing
# The platform's tracks miss the cells' 0.48 um by 0.42 um grid. Tracks on that grid, with
# 30 % of each layer held back in global routing, route this block faster than the platform's.
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export OR_SEED            = 1

# Fill
# The flow fills after detailed routing, and the kit's decap cells are clean only when placed
# before it, so only the plain fillers are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
