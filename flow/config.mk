FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KEIHOLD_ROOT := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME = keihold_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KEIHOLD_ROOT)/rtl/keihold_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# TIMING CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.65

# No decap cells in the fill. The fill goes in after detailed routing, and decaps are clean only when placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# The Liberty's fanout limit of 8 binds the tree too. Timing is repaired after the tree in post_cts.tcl, which
# sources the SDC again with the tree built, so that the repair sees the propagated clock.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export KEIHOLD_SDC = $(SDC_FILE)

# ROUTING
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl
