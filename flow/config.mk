# ----------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the sequencer
# ----------------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME              = sequencer
export DESIGN_NICKNAME          = sequencer
export PLATFORM                 = ihp-sg13g2

export VERILOG_FILES            = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE                 = $(PROJECT_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND       = slang

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------

export CORNERS                  = slow fast
export SLOW_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired with 0.1 ns to spare, because a separate timing run of
# the routed block can differ from the flow's own estimate by tens of ps.
export HOLD_SLACK_MARGIN        = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export DIE_AREA                 = 0 0 150 150
export CORE_AREA                = 20 20 130 130
export PLACE_DENSITY            = 0.5

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock tree as well.

export CTS_CLUSTER_SIZE         = 8
export CTS_BUF_DISTANCE         = 100

# ----------------------------------------------------------------------------
# Routing and finish
# ----------------------------------------------------------------------------
# The platform's FASTROUTE_TCL is emptied, so the flow applies
# ROUTING_LAYER_ADJUSTMENT itself.

export MAKE_TRACKS              = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Decap cells break rule M1.b of the kit's DRC deck, so only fill cells are
# placed in the gaps.
export FILL_CELLS               = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED                  = 7
export NUM_CORES               ?= 2
