# nco on ihp-sg13g2 through the stock OpenROAD-flow-scripts

NCO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = nco
export PLATFORM = ihp-sg13g2

# The RTL as run.sh copied it at the start, so that a later edit can't mix into the run
export VERILOG_FILES = $(WORK_HOME)/rtl/nco.sv
export VERILOG_INCLUDE_DIRS = $(WORK_HOME)/rtl
export SDC_FILE = $(NCO_ROOT)/flow/constraint.sdc

# The flow unsets SDC_FILE before the post-tree hook, which sources the SDC again
export NCO_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# At 50% the repair after global routing stopped with GRT-0116 (congestion) in its
# incremental route, although the first route used only 11% of the tracks. We stay at 40%.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(NCO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(NCO_ROOT)/flow/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree as well, so the leaf clusters stay at 8, and the
# 360 sinks need three levels. On the placed nco a buffer distance of 50 um added two more
# levels, and 200 um gave a tree 5 ps shorter than 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 200

# Timing repair
# We skip the flow's own repair after the tree. The hook puts the port budgets on the
# built tree first and then repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NCO_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# Setup is repaired to 50 ps of slack, as a margin for the difference between the
# estimated parasitics that the repair sees and the routed ones.
export SETUP_SLACK_MARGIN = 0.05

# We skip the last-gasp setup repair. After global routing it ran 560 passes over two
# minutes without moving the worst slack.
export SKIP_LAST_GASP = 1

# Fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
