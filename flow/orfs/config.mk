# The sequencer through the kit's stock OpenROAD flow (platform ihp-sg13g2), judged at the
# slow and fast Liberty corners. Paths count from the project root (flow/orfs_sequencer.sh).
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(LETHE_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LETHE_ROOT)/flow/orfs/constraint.sdc
# the SDC again after the clock tree (SDC_FILE is unset by then)
export LETHE_SDC          = $(SDC_FILE)

# the stock flow repairs every corner it is given
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 62 flops and about 5000 um2 of cells: a core of about 110 um square inside the supply ring
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
# repair after the tree in POST_CTS_TCL, with the clock tree marked built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LETHE_ROOT)/flow/orfs/post_cts.tcl

# tracks on the cells' grid, and a lighter layer adjustment: routing in a third of the time
export MAKE_TRACKS   = $(LETHE_ROOT)/flow/orfs/make_tracks.tcl
export FASTROUTE_TCL = $(LETHE_ROOT)/flow/orfs/fastroute.tcl

# fillers only: decap cells placed before detailed routing are clean, fillers after it too
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst setup and hold slack of each corner alone, after extraction
export POST_FINAL_REPORT_TCL = $(LETHE_ROOT)/flow/orfs/final_checks.tcl
