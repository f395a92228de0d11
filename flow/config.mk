# Trim controller on sg13g2_stdcell, for the stock OpenROAD flow
export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_sar.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both corners, with hold repaired past zero
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# Floorplan
# Pins stay off the left and right edges. A Metal3 pin there can land beside a rail's via stack to the
# ring, and the router then spends minutes on one spacing violation.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a layer adjustment of 0.3 for the global router
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fillers go in ahead of detailed routing, and without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill_early.tcl
