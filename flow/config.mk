# sequencer flow

WATTSI_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
WATTSI_ROOT := $(patsubst %/,%,$(dir $(WATTSI_FLOW)))

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = wattsi_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(WATTSI_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(WATTSI_FLOW)/constraint.sdc

# the SDC again after the clock tree; the flow unsets SDC_FILE by then
export WATTSI_SDC = $(WATTSI_FLOW)/constraint.sdc

# repair at both Liberty corners (1.08 V slow, 1.32 V fast)
export CORNERS = slow fast

# floorplan
# About 40 cells: at 30 % the core is some 30 um square inside the kit's
# 17.5 um ring margin.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# clock tree
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# Repair once more after the tree, with propagated clocks and the SDC's
# derate; the margins are kept over and above the derate.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WATTSI_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.5

# routing
# Tracks on the cells' own grid; the platform's miss it and route slowly.
export MAKE_TRACKS   = $(WATTSI_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(WATTSI_FLOW)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
