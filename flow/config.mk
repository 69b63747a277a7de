# Calibration logic through the stock ORFS flow, read by flow/run.sh

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = taufbsd_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/taufbsd_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/taufbsd_cal.sdc

# kit Liberty at both ends of the supply and temperature range
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The kit's fanout limit of 8 binds the clock tree too. The tree builder
# counts the buffer distance in whole wire segments of 18.9 um, and at 100 um
# the root buffer drove all 16 leaf buffers of this small block.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# repair margins in ns
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
