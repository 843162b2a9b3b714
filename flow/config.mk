# ------------------------------------------------------------------------------
# config.mk  ORFS design settings for the sequencer
# ------------------------------------------------------------------------------

export DESIGN_NAME     = tetrarange_ctrl
export DESIGN_NICKNAME = tetrarange_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES      = $(ROOT_DIR)/rtl/tetrarange_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)tetrarange_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The platform's power ring needs a core of at least 100 um, 20 um inside the
# die, so the core is far larger than the 300 or so cells need.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' 0.48 um by 0.42 um grid.
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Fill and reports
# ------------------------------------------------------------------------------

# Decap cells are left out because they break rule M1.b in the kit's DRC.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corners.tcl
