# ------------------------------------------------------------------------------
# config.mk    trim_ctrl on the stock OpenROAD flow, sky130hd
# ------------------------------------------------------------------------------

TSURU_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TSURU_ROOT     := $(patsubst %/,%,$(dir $(TSURU_FLOW_DIR)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME     = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(TSURU_ROOT)/rtl/trim_ctrl.sv
export SDC_FILE           = $(TSURU_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC gives the period in ns, which the flow would hand to ABC as ps
export ABC_CLOCK_PERIOD_IN_PS = 20000
export ABC_AREA               = 1

# The two far-end code tables are constant ROMs of 1024 words, which the flow
# would refuse as memories above 4096 bits; they map to logic.
export SYNTH_MEMORY_MAX_BITS = 16384

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

TSURU_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(TSURU_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TSURU_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The ROM logic packs small gates tightly, and without padding the router
# spent two thirds of the run clearing met1 shorts at their pins.
export CORE_UTILIZATION                   = 35
export PLACE_DENSITY                      = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# Port delays count from the built tree, so the stock repair after CTS is
# replaced by one that reads the SDC again with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TSURU_FLOW_DIR)/post_cts.tcl
export TSURU_SDC              = $(TSURU_FLOW_DIR)/constraint.sdc

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.20
