export DESIGN_NAME = ilona_counter
export DESIGN_NICKNAME = ilona_counter
export PLATFORM = ihp-sg13g2

export COUNTER_FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
export COUNTER_ROOT := $(realpath $(COUNTER_FLOW_DIR)/../..)

export VERILOG_FILES = $(COUNTER_ROOT)/rtl/ilona_counter.sv
export SDC_FILE = $(COUNTER_FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path goes under a name of our own
export COUNTER_SDC = $(SDC_FILE)

# abc targets the faster clock
export ABC_CLOCK_PERIOD_IN_PS = 5000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair aims 50 ps past zero, for the step from estimated parasitics to the routed extraction
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65

# The power ring's via stacks on the west and east edges sit where Metal3 pins must escape. A
# spacing error between a pin and a stack took the detailed router 19 iterations to clear, so
# pins go north and south only.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export MAKE_TRACKS = $(COUNTER_FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# The Liberty's fanout limit of 8 holds on the tree too, so leaves are clustered by 8 at most
# and the root is buffered every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COUNTER_FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(COUNTER_FLOW_DIR)/fastroute.tcl
export OR_SEED = 7

# Filler goes in after detailed routing, where a decap cell's own Metal1 can clash with the
# routes, so the list has no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# REPORTS
# OpenSTA reports the worst slack over both corners only, so each corner's goes to
# 6_corner_slack.rpt for the bench
export POST_FINAL_REPORT_TCL = $(COUNTER_FLOW_DIR)/corner_slack.tcl
