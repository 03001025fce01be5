# ============================================================================
# flow/config.mk    Stock OpenROAD flow settings for the sequencer
# ============================================================================

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
FLOW_ROOT       := $(abspath $(FLOW_DESIGN_DIR)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = piaq_sequencer
export DESIGN_NICKNAME    = piaq_sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/piaq_sequencer.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DESIGN_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The cells' fanout limit of 8 binds the tree's leaves too. The port delays
# count from the ideal clock edge, so the SDC is not read again once the
# tree is built and the flow's own repair after the tree is kept.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Decap cells are left out of the fill list, since placed after detailed
# routing they break the design rules.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
