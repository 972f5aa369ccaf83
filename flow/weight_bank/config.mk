# Weight bank flow settings
CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(CONFIG_DIR)/../../rtl)

export DESIGN_NAME = weight_bank
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/weight_bank.sv
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONFIG_DIR)constraint.sdc

# repair and report at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and decap cells kept out of the fill
# because they break rule M1.b.
export MAKE_TRACKS = $(CONFIG_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
