export DESIGN_NAME = edge_counter
export DESIGN_NICKNAME = edge_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/edge_counter.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/edge_counter.sdc

# CORNERS
export CORNERS = slow fast
export LIB_FILES = $(SLOW_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl

# The ring's via stacks at the ends of the rows crowd Metal3 pins on the left and right
# edges, and one such spacing error held the detailed router for 25 iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree, so leaves hold 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN = 0.25
export SETUP_SLACK_MARGIN = 0.2

# ROUTING AND FILL
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
