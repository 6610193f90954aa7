# ----------------------------------------------------------------------------
# config.mk: ORFS settings of the calibration logic
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# ---- Design ----------------------------------------------------------------
export DESIGN_NAME            = shutcal_cal
export DESIGN_NICKNAME        = shutcal_cal
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(FLOW_DIR)/../rtl/shutcal_cal.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/shutcal_cal.sdc

# The post-CTS step reads the SDC under this name, as SDC_FILE is unset by then
export SHUTCAL_SDC            = $(FLOW_DIR)/shutcal_cal.sdc

# ---- Corners ---------------------------------------------------------------
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- Floorplan and placement -----------------------------------------------
export CORE_UTILIZATION       = 30
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# ---- Clock tree and repair -------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export HOLD_SLACK_MARGIN      = 0.05

# Repair after the tree runs in post_cts.tcl, once the port delays count from
# the built tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---- Finish ----------------------------------------------------------------
# Fill without decap cells
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL   = $(FLOW_DIR)/pre_route.tcl
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corner_report.tcl
