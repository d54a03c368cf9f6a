export DECIMATOR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export DECIMATOR_RTL := $(abspath $(DECIMATOR_FLOW)/../rtl)

export DESIGN_NAME = sinc3_decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DECIMATOR_RTL)/sinc3_decimator.sv
# read_verilog keeps the signed data port, which the timer's netlist reader rejects
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DECIMATOR_FLOW)/constraint.sdc

# SDC_FILE is gone by the clock tree step, so the post-tree script finds the constraints here
export DECIMATOR_SDC = $(DECIMATOR_FLOW)/constraint.sdc

# floorplan
export DIE_AREA = 0 0 260 260
export CORE_AREA = 20 20 240 240
export PLACE_DENSITY = 0.65

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECIMATOR_FLOW)/post_cts.tcl

# routing
export MAKE_TRACKS = $(DECIMATOR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DECIMATOR_FLOW)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
