# ----------------------------------------------------------------------------
# config.mk   Channel retimer in the stock flow on ihp-sg13g2
# ----------------------------------------------------------------------------

FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(abspath $(FLOW_CONFIG_DIR)/../..)
PDK_ROOT        ?= /opt/pdk
KIT_LIB_DIR     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# design
export DESIGN_NAME        = chan_retimer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/chan_retimer.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# Repair sees the slow and fast corners together in one session, while the
# figures are read one corner at a time. The 50 ps margins cover the
# difference between the two.
export LIB_FILES          = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120

# clock tree
# The Liberty fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# routing
# Tracks on the cells' own grid, and a 0.3 layer adjustment
export MAKE_TRACKS        = $(FLOW_CONFIG_DIR)tracks.tcl
export FASTROUTE_TCL      = $(FLOW_CONFIG_DIR)fastroute.tcl

# fill, without the platform's decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
