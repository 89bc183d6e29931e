FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = majortrim_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/majortrim_cal.sv)
export SDC_FILE           = $(FLOW_DIR)/majortrim_cal.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES ?= 2

# both corners are timed and repaired in one session
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the final report gives one worst slack for both corners, so each corner is reported on its own
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# the die is far larger than the logic, because the power ring on TopMetal1 and TopMetal2 needs
# 17.5 um on each side of the core
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 17.5 17.5 82.5 82.5

# the liberty's fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, 30% layer adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells are left out of the filler list
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
