# 16-tap weight bank flow settings
CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(CONFIG_DIR)/../../rtl)
BANK_DIR := $(abspath $(CONFIG_DIR)/../weight_bank)/

export DESIGN_NAME = weight_bank16
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/weight_bank.sv $(RTL_DIR)/weight_bank16.sv
export VERILOG_INCLUDE_DIRS = $(RTL_DIR)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONFIG_DIR)constraint.sdc

# repair and report at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export PRE_CTS_TCL = $(CONFIG_DIR)pre_cts.tcl

# twice the 8-tap core area, at the same density
export DIE_AREA = 0 0 210 210
export CORE_AREA = 20 20 190 190
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks, routing layers and fill as for the 8-tap bank
export MAKE_TRACKS = $(BANK_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(BANK_DIR)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
