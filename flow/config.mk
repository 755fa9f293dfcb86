# ============================================================================
# config.mk  --  OpenROAD flow setup of the trim search logic
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME        = trim_sar
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/trim_sar.sdc

# SDC_FILE is unset before POST_CTS_TCL runs, so the hook reads this one
export TRIM_SAR_SDC       = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.5

# The platform's tracks miss the cell grid, which slows detailed routing.
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl

# An empty FASTROUTE_TCL makes the floorplan apply ROUTING_LAYER_ADJUSTMENT
# in place of the platform's 0.05.
export FASTROUTE_TCL      =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock buffers too.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Timing is repaired in the hook, with the SDC read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Finish
# ----------------------------------------------------------------------------
# Decap cells are left out of the fill, because fill follows detailed routing.

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
