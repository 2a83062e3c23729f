# Trim controller on the stock flow
export DESIGN_NAME = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM = ihp-sg13g2

# Paths count from the project's root, where tools/flow.sh starts make
export VERILOG_FILES = rtl/trim_ctrl.sv
export SDC_FILE = tools/flow/trim_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: about 95 cells in an 80 um core inside the stock power ring
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.5

# Tracks on the cells' own grid, which the platform's tracks miss
export MAKE_TRACKS = tools/flow/make_tracks.tcl
export FASTROUTE_TCL = tools/flow/fastroute.tcl

# The Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# Fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
