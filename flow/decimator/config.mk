# =============================================================================
# config.mk : stock-flow settings of the sinc3 decimator
# =============================================================================

DECIMATOR_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR   := $(abspath $(DECIMATOR_DIR)/../..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = sinc3_decimator
export DESIGN_NICKNAME    = decimator
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sinc3_decimator.sv
export SDC_FILE           = $(DECIMATOR_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC sets its period through a variable, which the platform's scan for
# the ABC target does not follow.
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA               = 1

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(DECIMATOR_DIR)make_tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on clock nets as well.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# -----------------------------------------------------------------------------
# Routing and finish
# -----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(DECIMATOR_DIR)fastroute.tcl

# Decap cells break Metal1 spacing (M1.b) in the kit's deck, so only fillers
# close the rows.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
