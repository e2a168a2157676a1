# ==============================================================================
# config.mk    stock OpenROAD flow settings for trim_ctrl
# ==============================================================================

export DESIGN_NAME     = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM        = ihp-sg13g2

export PROJECT_DIR        := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES       = $(PROJECT_DIR)/rtl/trim_search.sv $(PROJECT_DIR)/rtl/trim_ctrl.sv
export SDC_FILE            = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND  = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The flow repairs only the corners that it is given, so it gets both corners
# of the final check and a hold margin for its 5 % derate. Both take the kit's
# own Liberty, a newer revision than the platform's copy, so that the repair
# and the final check time the same cells.

export KIT_LIB_DIR       = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(PROJECT_DIR)/flow/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The kit's Liberty limits every output to a fanout of 8, the tree included.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The stage's own timing repair is skipped and run in post_cts.tcl instead,
# once the constraints are read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export TRIM_SDC               = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
