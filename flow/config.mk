# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the control logic
# ----------------------------------------------------------------------------

CTRL_FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT     := $(realpath $(CTRL_FLOW_DIR)/..)
CTRL_KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ============================================================================
# Design
# ============================================================================

# config8.mk sets the channel count to 8 and includes this file. The
# eight-channel run keeps the RTL's module name and works under its own
# nickname.

CTRL_CHANNELS             ?= 4
CTRL_SUFFIX               := $(if $(filter 4,$(CTRL_CHANNELS)),,$(CTRL_CHANNELS))

export PLATFORM            = ihp-sg13g2
export DESIGN_NAME         = lyntap_ctrl
export DESIGN_NICKNAME     = lyntap_ctrl$(CTRL_SUFFIX)
export VERILOG_FILES       = $(CTRL_ROOT)/rtl/lyntap_ctrl.sv
export VERILOG_TOP_PARAMS  = CHANNELS $(CTRL_CHANNELS)
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(CTRL_FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook that
# sources the constraints again finds them under this name.
export CTRL_SDC            = $(CTRL_FLOW_DIR)/constraint.sdc

# ============================================================================
# Corners
# ============================================================================
# Liberty comes from the kit rather than the platform's older copies. Timing
# repair sees the slow and the fast corner together.

export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(CTRL_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES      = $(CTRL_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES       = $(CTRL_KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES           = $(TYP_LIB_FILES)

# ============================================================================
# Floorplan
# ============================================================================
# The platform's power ring needs a core of at least 100 um, 20 um inside
# the die, which leaves the few control cells plenty of room.

export DIE_AREA            = 0 0 141.12 147.42
export CORE_AREA           = 20.16 22.68 120.48 124.74
export PLACE_DENSITY       = 0.60

# Tracks on the cells' own grid
export MAKE_TRACKS         = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL       = $(CTRL_FLOW_DIR)/fastroute.tcl

# ============================================================================
# Clock tree and timing repair
# ============================================================================
# Liberty limits every net to a fanout of 8, clock nets included.

export CTS_CLUSTER_SIZE    = 8
export CTS_BUF_DISTANCE    = 100
export HOLD_SLACK_MARGIN   = 0.2
export SETUP_SLACK_MARGIN  = 0.0

# Port delays count from the tree's mean arrival, so timing is repaired in
# the hook, after the constraints have been read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL        = $(CTRL_FLOW_DIR)/post_cts.tcl

# Inputs gate the clock ahead of the registers that the port delays refer
# to, and report_checks -from never ends on such a path.
export SKIP_REPORT_METRICS = 1

# ============================================================================
# Routing and fill
# ============================================================================
# Decap cells are left out of the fill, and the fillers are placed before
# detailed routing, which then routes around them.

export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(CTRL_FLOW_DIR)/fill_before_route.tcl
export DETAILED_ROUTE_END_ITERATION = 64

# ============================================================================
# Run
# ============================================================================

export OR_SEED             = 7
export NUM_CORES           = 2
