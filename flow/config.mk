# ==============================================================================
# config.mk                 ORFS configuration of the sequencer
# ==============================================================================
# LOFKEL_ROOT is set by scripts/run_flow.sh, which copies this file into the
# flow's work folder.

export DESIGN_NAME         = lofkel_ctrl
export DESIGN_NICKNAME     = lofkel_ctrl
export PLATFORM            = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

export VERILOG_FILES       = $(LOFKEL_ROOT)/rtl/lofkel_ctrl.sv
export SDC_FILE            = $(LOFKEL_ROOT)/flow/lofkel_ctrl.sdc
export SYNTH_HDL_FRONTEND  = slang
export VERILOG_TOP_PARAMS  = HALF 128

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# SLOW_LIB_FILES and FAST_LIB_FILES are the platform's own.

export CORNERS             = slow fast
export HOLD_SLACK_MARGIN   = 0.2

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION    = 30
export PLACE_DENSITY       = 0.60

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too.

export CTS_CLUSTER_SIZE    = 8
export CTS_BUF_DISTANCE    = 100

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export MAKE_TRACKS         = $(LOFKEL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL       = $(LOFKEL_ROOT)/flow/fastroute.tcl

# Decap fill leaks about 0.5 uA, far over the powered-down budget
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Machine
# ------------------------------------------------------------------------------

export NUM_CORES           = 2
