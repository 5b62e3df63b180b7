# divsar_cal through the stock OpenROAD flow, run by benches/flow.py
FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME = divsar_cal
export DESIGN_NICKNAME = divsar_cal
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
# every RTL file but the behavioral clock gate, which the kit's gate replaces
export VERILOG_FILES = $(filter-out %/divsar_clock_gate.sv,$(wildcard $(PROJECT)/rtl/*.sv)) $(FLOW_SOURCE)/divsar_clock_gate.v
export SDC_FILE = $(FLOW_SOURCE)/divsar_cal.sdc

# both Liberty corners in every step, so hold is repaired at the fast one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5

# Fanout of 8 binds the clock tree too. Small buffers only, because the tree drives a few dozen
# sinks and buf_8 and buf_16 leaves took most of its power.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# tracks on the cells' grid, so routing takes a third of the time
export MAKE_TRACKS = $(FLOW_SOURCE)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl
