# =============================================================================
# config.mk   ORFS design configuration of the readout
# =============================================================================

# DESIGN_CONFIG must be an absolute path, because every path below counts
# from its folder.
FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

# =============================================================================
# Design
# =============================================================================

export DESIGN_NAME        = readout
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_CONFIG_DIR)/../rtl/readout.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/readout.sdc
export SYNTH_HDL_FRONTEND = slang

# =============================================================================
# Corners
# =============================================================================

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# =============================================================================
# Floorplan and placement
# =============================================================================

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.70
export MAKE_TRACKS      = $(FLOW_CONFIG_DIR)/make_tracks.tcl

# =============================================================================
# Clock tree and repair
# =============================================================================

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.05

# =============================================================================
# Routing and fill
# =============================================================================

export FASTROUTE_TCL        = $(FLOW_CONFIG_DIR)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_CONFIG_DIR)/fill.tcl

export NUM_CORES = 2
