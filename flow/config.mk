# tamseg_ctrl on ihp-sg13g2 in the stock OpenROAD flow
flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
project_dir := $(patsubst %/,%,$(dir $(flow_dir)))

export DESIGN_NAME = tamseg_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(project_dir)/rtl/*.sv))
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The flow repairs one corner unless it is given both, with their Liberty from the platform.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl

# clock tree
# The Liberty's fanout limit of 8 binds the clock nets too, so clusters stay at 8 sinks and the
# root is buffered along its run.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Fillers go in after detailed routing, where the decaps' own Metal1 can touch routed wires, so
# only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
