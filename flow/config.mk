# CALIBRATION LOGIC IN THE STOCK FLOW
# Paths count from the project's root, where flow/run.sh starts make.
export DESIGN_NAME = krel_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = rtl/krel_cal.sv
export SDC_FILE      = flow/krel_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow leaves SDC_FILE unset after synthesis, so the hook after the tree reads this one.
export CALIBRATION_SDC = flow/krel_cal.sdc

# CORNERS
# The kit's own slow and fast views, which sign-off reads too
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# Rows of 3.78 um and sites of 0.48 um. The margin holds the platform's power ring.
export DIE_AREA  = 0 0 120.00 120.96
export CORE_AREA = 17.76 18.90 102.24 102.06
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
# Both corners are repaired after the tree, with the port budgets taken from it.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/post_cts.tcl

# ROUTING
export MAKE_TRACKS   = flow/tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
