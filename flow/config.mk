# dewcim_ctrl through the stock OpenROAD-flow-scripts on ihp-sg13g2 (sg13g2_stdcell), 100 MHz.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run_flow.tcl sets WORK_HOME and runs it.

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = dewcim_ctrl
export DESIGN_NICKNAME = dewcim_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/dewcim_ctrl.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Repair at both corners in one session; the figures are timed one corner at a time afterwards
# (flow/measure.tcl). The platform's copies of the Liberty, the same files signoff times IHP with.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# A 100 um core, 20 um inside the die: room for the platform's TopMetal ring (16.5 um wide).
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.55

# Tracks on the cells' grid (sites 0.48 wide, rows 9 x 0.42 high) and less reserved capacity.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree: leaves of 8 sinks at most.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# Hold is repaired 0.1 ns past zero, for the gap between the flow's estimates and extraction.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# Fill only; the platform's default list adds decaps.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# One seed for the detailed router; with NUM_CORES = 1 the run repeats exactly.
export OR_SEED = 1
