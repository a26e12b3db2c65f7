# ---------------------------------------------------------------------------
# config.mk  ORFS configuration of beilna_ctrl
# ---------------------------------------------------------------------------

CTRL_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(CTRL_DIR)/../..)

# ===========================================================================
# Design
# ===========================================================================

export DESIGN_NAME       = beilna_ctrl
export DESIGN_NICKNAME   = beilna_ctrl
export PLATFORM          = ihp-sg13g2

export VERILOG_FILES     = $(PROJECT_DIR)/rtl/beilna_ctrl.sv
export SDC_FILE          = $(CTRL_DIR)/constraint.sdc

# two threads, because the machine is shared with other runs
export NUM_CORES         = 2

# ===========================================================================
# Corners
# ===========================================================================

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ===========================================================================
# Floorplan
# ===========================================================================

# smaller dies stop at the power grid (PDN-0351, PDN-0185)
export DIE_AREA          = 0 0 150 150
export CORE_AREA         = 30 30 120 120

# the platform's tracks miss the cell grid, so Metal1 to Metal5 get the site pitches
export MAKE_TRACKS       = $(CTRL_DIR)/make_tracks.tcl
export FASTROUTE_TCL     = $(CTRL_DIR)/fastroute.tcl

# ===========================================================================
# Clock tree
# ===========================================================================

# the Liberty fanout limit of 8 binds the tree's leaves as well
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ===========================================================================
# Fill
# ===========================================================================

export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2
