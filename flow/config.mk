# ============================================================================
# config.mk    OpenROAD flow settings of cal_ctrl on SG13G2
# ============================================================================

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME        = cal_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/cal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The stock flow repairs one corner unless it is given both libraries.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The library's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS        = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill cells only, without the platform's decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
