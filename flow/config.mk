# SAR in the stock OpenROAD flow

# project paths, counted from this file
SAR_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SAR_ROOT := $(abspath $(SAR_FLOW_DIR)/..)

# design
export DESIGN_NAME = sar
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SAR_ROOT)/rtl/sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SAR_FLOW_DIR)/sar.sdc

# The flow unsets SDC_FILE before its post-CTS hook, so the hook reads this name.
export SAR_SDC = $(SAR_FLOW_DIR)/sar.sdc

# repair both corners, not only the default typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# one thread, so that a run is repeatable and fits beside the benches
export NUM_CORES = 1

# floorplan, a few dozen cells inside the platform's power ring
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Pins on the left and right edges meet the ring's via stacks to the rails, where the
# router spent minutes on one spacing violation. Top and bottom edges are clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export IO_CONSTRAINTS = $(SAR_FLOW_DIR)/io.tcl

# Flops drive the code pins directly, since the code is due early in the cycle.
export DONT_BUFFER_PORTS = 1
export PRE_GLOBAL_PLACE_TCL = $(SAR_FLOW_DIR)/isolate_code.tcl

# tracks on the cells' grid
export MAKE_TRACKS = $(SAR_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair runs in the hook, once the SDC is read again with the clock propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAR_FLOW_DIR)/post_cts.tcl

# Fill without decaps, placed before detailed routing so that the router checks it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SAR_FLOW_DIR)/fill.tcl
