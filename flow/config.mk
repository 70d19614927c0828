# Flaband control logic through the stock ihp-sg13g2 flow
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = flaband_ctrl
export DESIGN_NICKNAME = flaband_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/flaband_ctrl.sv $(FLOW_DIR)/../rtl/flaband_clock_gate.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die; a
# utilisation target stops at the grid with PDN-0185 on TopMetal2.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.65

# Slow and fast libraries in one run
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Clock tree
# Liberty's fanout limit of 8 holds for the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree toggles on every clock and counts against VDDD's current budget,
# so it gets the smallest buffer. buf_4 drew about 2.7 uA more at 50 MHz, tt.
export CTS_BUF_LIST = sg13g2_buf_1

# Routing
# The platform's tracks miss the cell grid, which slows the router.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so fill with fillers alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
