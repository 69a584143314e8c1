# =============================================================================
# torcol_sar.mk             Sequencer place-and-route configuration
# =============================================================================

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = torcol_sar
export DESIGN_NICKNAME    = torcol_sar
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/torcol_sar.sv
export SDC_FILE           = $(FLOW_SOURCE)/torcol_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The kit's own Liberty replaces the platform's older copy, so that the
# flow repairs against the views that the timing script reads.

export TYP_LIB_FILES      = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES     = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS            = slow fast

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_SOURCE)/torcol_sar_tracks.tcl

# -----------------------------------------------------------------------------
# Clock tree and repair
# -----------------------------------------------------------------------------
# Liberty limits every net to a fanout of 8, the clock tree included.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# -----------------------------------------------------------------------------
# Routing and fill
# -----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_SOURCE)/torcol_sar_fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
