# gain_ctrl at its default parameters on the kit's sg13g2 cells
export DESIGN_NAME = gain_ctrl
export DESIGN_NICKNAME = gain_ctrl
export PLATFORM = ihp-sg13g2

PROJECT = $(abspath $(DESIGN_DIR)/../..)
export VERILOG_FILES = $(PROJECT)/rtl/gain_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired in every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree as well, leaves and root alike
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# OpenSTA signs off with a 5% derate that the flow does not apply, so hold is repaired with margin
export HOLD_SLACK_MARGIN = 0.1

# routing on the cells' own grid
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# no decaps: fillers only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
