# ==============================================================================
# config.mk : ORFS settings for the trim sequencer
# ==============================================================================

export DESIGN_NAME     = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(HUIRET_ROOT)/rtl/trim_ctrl.sv
export SDC_FILE           = $(HUIRET_ROOT)/flow/trim_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Both corners are repaired together. The platform's lists already hold the
# slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export MAKE_TRACKS = $(HUIRET_ROOT)/flow/tracks.tcl
