# Calibration engine on the stock ihp-sg13g2 flow
FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME = lecsam_cal
export DESIGN_NICKNAME = lecsam_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lecsam_cal.sv
export SDC_FILE = $(FLOW_SOURCE)/lecsam_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repair hold to 0.2 ns, since detailed routing took 0.09 ns off the removal check of the
# trim register against phi1 and left 0.03 ns after a repair to 0.1 ns
export HOLD_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Keep the power ring's via stacks 3.5 um inside the die edge. At the stock margin of 17.5 um
# they reach 1 um from it, and the router spends four extra passes on a pin beside one.
export CORE_MARGIN = 20

# Put the tracks on the cells' grid, 0.48 um across and 0.42 um up, which the stock tracks miss
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Keep the clock tree inside the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill with filler cells only. The sign-off's notes on closing a stock flow on this kit
# advise against decap cells in the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
