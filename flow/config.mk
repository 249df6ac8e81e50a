# ------------------------------------------------------------------------------
# config.mk  ·  ORFS setup of the search logic on ihp-sg13g2
# ------------------------------------------------------------------------------

FURL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
FURL_ROOT     := $(abspath $(FURL_FLOW_DIR)/..)
KIT_LIB_DIR   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME            = furl_search
export DESIGN_NICKNAME        = furl_search
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(FURL_ROOT)/rtl/furl_search.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FURL_FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 100000

# SDC_FILE is unset by the clock tree step, which sources the SDC again
export FURL_SDC               = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES          = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION       = 40
export CORE_ASPECT_RATIO      = 1
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(FURL_FLOW_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FURL_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL          = $(FURL_FLOW_DIR)/fastroute.tcl
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL   = $(FURL_FLOW_DIR)/pre_detail_route.tcl

# ------------------------------------------------------------------------------
# Final report
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL  = $(FURL_FLOW_DIR)/final_corners.tcl
