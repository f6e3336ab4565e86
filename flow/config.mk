# ==============================================================================
# config.mk  ORFS design configuration of the encoder
# ==============================================================================

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export PLATFORM           = ihp-sg13g2
export DESIGN_NAME        = ache_gauge_encoder
export DESIGN_NICKNAME    = ache_gauge_encoder

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/ache_gauge_encoder.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/ache_gauge_encoder.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl reads
# the constraints under this name.
export ENCODER_SDC        = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 0

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# The platform's power grid needs a core about 55 um wide at least.
export DIE_AREA           = 0 0 105 105
export CORE_AREA          = 17.5 17.5 87.5 87.5
export PLACE_DENSITY      = 0.60

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The kit's Liberty limits every net to a fanout of 8, the clock too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(PROJECT_ROOT)/flow/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
# The platform's tracks miss the cells' grid on Metal1 to Metal5.
export MAKE_TRACKS        = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fillers only, without the platform's decap cells.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Final report
# ------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
