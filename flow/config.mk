# ORFS design configuration of the wake-up divider. flow/run.py passes KT_ROOT, the project's root.
export DESIGN_NAME = kt_divider
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(KT_ROOT)/rtl/kt_divider.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KT_ROOT)/flow/kt_divider.sdc

# TIMING CORNERS
# Repair runs at both extremes of the kit's Liberty, not at typical alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# CLOCK TREES
# Timing repair runs from flow/post_cts.tcl, after the SDC is sourced again so that the port
# budgets and the clocks created after the tree see its latencies. The SDC's path goes under a
# name of its own because SDC_FILE is unset by then.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KT_ROOT)/flow/post_cts.tcl
export KT_DIVIDER_SDC         = $(KT_ROOT)/flow/kt_divider.sdc

# ROUTING
# The platform's tracks miss the cells' grid, so both are given here.
export MAKE_TRACKS   = $(KT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KT_ROOT)/flow/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
