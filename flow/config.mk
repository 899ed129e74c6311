# Design configuration of the control logic for the stock ORFS flow on ihp-sg13g2 (run through flow/run.sh).
ifeq ($(AEGEQ_ROOT),)
  $(error AEGEQ_ROOT is unset: run the flow through flow/run.sh)
endif

export DESIGN_NAME     = aegeq_ctrl
export DESIGN_NICKNAME = aegeq_ctrl
export PLATFORM        = ihp-sg13g2

# PRESET_CYCLES stays at the RTL's default of 1024.
export VERILOG_FILES = $(AEGEQ_ROOT)/rtl/aegeq_ctrl.sv
export SDC_FILE      = $(AEGEQ_ROOT)/flow/aegeq_ctrl.sdc
# SDC_FILE is unset by the clock tree stage; post_cts.tcl reads this one.
export AEGEQ_SDC     = $(AEGEQ_ROOT)/flow/aegeq_ctrl.sdc

# FLOORPLAN
# The power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA   = 0 0 140 140
export CORE_AREA  = 20 20 120 120
export PLACE_DENSITY = 0.30

# The platform's tracks miss the cells' grid; these pitches fit it.
export MAKE_TRACKS   = $(AEGEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(AEGEQ_ROOT)/flow/fastroute.tcl

# TIMING
# Both corners are timed and repaired: slow (1.08 V, 125 C) and fast (1.32 V, -40 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05
# The port budgets follow the built tree: post_cts.tcl reads the SDC again and repairs there.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AEGEQ_ROOT)/flow/post_cts.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FINISH
# Fill cells only: decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

export NUM_CORES = 2
