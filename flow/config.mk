# ORFS configuration of the gated logic (ptd_seq and ptd_search in their wrapper
# ptd_digital) on ihp-sg13g2. Read by the stock flow through flow/flow.tcl, which sets
# PTD_ROOT to the project's root and WORK_HOME to the run folder.
export DESIGN_NAME     = ptd_digital
export DESIGN_NICKNAME = ptd_digital
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PTD_ROOT)/rtl/ptd_digital.sv $(PTD_ROOT)/rtl/ptd_search.sv \
                       $(PTD_ROOT)/rtl/ptd_seq.sv
export SDC_FILE      = $(PTD_ROOT)/flow/constraint.sdc

# slow (1.08 V, 125 C) and fast (1.32 V, -40 C): the stock flow repairs both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# about 200 cells: a small core with room for the hold buffers
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# repair hold to 0.1 ns above zero at both corners (the slack printed is the real one)
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid (0.48 in x, 0.42 in y) and a 0.3 layer adjustment
export MAKE_TRACKS   = $(PTD_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PTD_ROOT)/flow/fastroute.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
