# ==============================================================================
# config.mk
# Stock OpenROAD flow settings of the cycle controller
# ==============================================================================
# Paths count from the project's root, where flow/run.sh starts make.

export DESIGN_NAME        = kearam_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = rtl/kearam_ctrl.sv
export SDC_FILE           = flow/kearam_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Liberty corners
# ------------------------------------------------------------------------------

CELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(CELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The core's corner sits on the 0.48 um by 0.42 um track grid, so the cells'
# pins line up with the tracks. 17 um or more around it holds the rings.

export DIE_AREA   = 0 0 102.72 105.84
export CORE_AREA  = 17.76 18.90 84.96 86.94
export MAKE_TRACKS   = flow/make_tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

export PLACE_DENSITY = 0.60

# The controller's ports are nets inside the macro, so they get no port
# buffers. A buffer on rdone would slow the replica's clear of rd_en.
export DONT_BUFFER_PORTS = 1

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# The kit's fanout limit of 8 binds the tree too.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_LIST       = sg13g2_buf_4 sg13g2_buf_8
export CTS_BUF_DISTANCE   = 100
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
# Fill without decap cells, placed before detailed routing, routes clean on
# this kit (signoff help closing).

export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = flow/fill_before_route.tcl
