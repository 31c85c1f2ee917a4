# ------------------------------------------------------------------------------
# config.mk  ORFS configuration of the trim logic
# ------------------------------------------------------------------------------
# DESIGN_DIR is the run copy made by flow/run.sh, which holds the RTL, the SDC
# and the Tcl hooks beside this file.

export DESIGN_NAME            = trim_ctrl
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(DESIGN_DIR)/trim_ctrl.sv
export SDC_FILE               = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# ---- corners
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan and placement
# At the platform's 17.5 um margin the pins sit next to the core ring's via
# stacks, and one clock pin spacing took the detailed router nineteen
# iterations to clear. At 20 um it converges in four.
export CORE_UTILIZATION       = 30
export CORE_MARGIN            = 20
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(DESIGN_DIR)/tracks.tcl

# ---- clock tree and repair
# The tree is repaired in post_cts.tcl after the SDC is read again with the
# clock propagated, so the stock repair inside CTS is skipped.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export TRIM_SDC               = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# ---- routing and fill
# Plain fill only, because the decap cells can break M1.b.
export FASTROUTE_TCL          = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
