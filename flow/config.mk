# sine_ctrl on ihp-sg13g2

export DESIGN_NAME = sine_ctrl
export DESIGN_NICKNAME = sine_ctrl
export PLATFORM = ihp-sg13g2

export CTRL_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(CTRL_SOURCE)/rtl/sine_ctrl.sv
export SDC_FILE = $(CTRL_SOURCE)/flow/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The stock power grid needs a core about 55 um wide for its TopMetal
# straps, and its ring takes 17.5 um on each side, so five cells get a die
# of 100 um by 100 um that is mostly ring and fill.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.3

# clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(CTRL_SOURCE)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_SOURCE)/flow/fastroute.tcl

# Fill without decap cells, whose gate leakage would flow in power-down
# whenever the rail is up and adds to the running current.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
