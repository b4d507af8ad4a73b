# SAR logic flow configuration

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# Design
export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_logic.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 7692

# Corners
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan
# The logic is 37 registers, 3000 um2 of cells after synthesis and 3850 um2
# with the port, clock and repair buffers. The die keeps the platform's
# 17.5 um margin for its power ring.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Tracks
# The platform's tracks miss the cells' grid. flow.tcl writes this script in
# the run folder, with pitches of 0.48 in x and 0.42 in y on Metal1 to Metal5.
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl

# Global route
# An empty FASTROUTE_TCL makes the floorplan apply this adjustment instead.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Clock tree
# The kit's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree
# The output bounds count from the clk port through the tree, so timing is
# repaired after the SDC is read again with the propagated clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export LOGIC_SDC = $(PROJECT_DIR)/flow/constraint.sdc

# Seed
# The detailed router takes the only seed of the flow.
export OR_SEED = 1

# Fill
# The kit's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Final report
# The logic's power comes from flow.tcl with activity from a VCD, so the
# static IR drop analysis is left out.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
