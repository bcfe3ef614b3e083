# doorail logic on the stock flow

export DESIGN_NAME     = doorail_logic
export DESIGN_NICKNAME = doorail_logic
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT  := $(abspath $(FLOW_DIR)/..)

# Sources and constraints
# The ngspice wrapper (rtl/doorail_cosim.v) is not part of the logic.
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/doorail_logic.sdc

# Map the mover's multipliers as wrapped operators, because Yosys's generic ABC pass (fraig)
# does not finish on them
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# Timing corners
# The flow repairs and reports both corners, not the typical one that it would use alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan and placement
# Spread the cells at 30 %, where detailed routing converges in fewer passes than at 40 %, and
# pad them by one site in global placement as in detailed placement, which cuts the detailed
# router's CPU time by about a quarter (notes/ci-flow-placement-padding.md).
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.40
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# The kit's fanout limit of 8 holds on the clock nets too, so the leaf clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED       = 7

# Fill cells without the kit's decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Figures for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/figures.tcl
