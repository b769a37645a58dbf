# sar_cal on ihp-sg13g2, read by the OpenROAD flow scripts through flow/run_flow.sh
export DESIGN_NAME = sar_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The stock grid needs a core of about 54 um across for its TopMetal1 straps, so the
# utilisation stays at 40% (a 59 um core) although the cells would fit in less.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# The platform's tracks miss the 0.48 um by 0.42 um grid of the cells, so we lay our own.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# clock tree
# The Liberty fanout limit of 8 holds on the clock too, so leaves take 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the mean arrival of the built tree, so the SDC is read again after
# the tree and timing is repaired there, not by the stock step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export DESIGN_SDC = $(SDC_FILE)

# filler only, no decap cells after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The stock metrics give the worst slack over both corners only, so we add each corner's.
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_corners.tcl
