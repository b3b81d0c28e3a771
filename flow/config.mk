# ORFS design configuration for the March C- sequencer on ihp-sg13g2

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME = march_c
export DESIGN_NICKNAME = march_c
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/march_c.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# repair at both corners, from the kit's own Liberty
STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# The kit's fanout limit of 8 applies to the clock tree as well, so leaf clusters stay
# at 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks are off the cells' grid. With tracks on the 0.48 um site and the
# 0.42 um row pitch, and 30% of each layer held back in global routing, detailed routing
# takes about half the time.
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
