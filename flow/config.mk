# Controller on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lyncet_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/lyncet_ctrl_pkg.sv $(PROJECT_DIR)/rtl/lyncet_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/lyncet_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# Both views lie outside the IP's 1.71 to 1.89 V. The slow one is cold because the kit's cells are slower at
# -40 C than at 100 C at 1.60 V, and the fast one is cold because its flip-flops are fastest there. Timed on the
# routed layout, ss at 100 C left more setup slack (3.63 against 3.40 ns) and ff at 100 C more hold slack
# (0.155 against 0.141 ns).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
# Padding the cells by two sites in global and one in detailed placement halves the detailed router's time
# (2,469 violations after its first pass in place of 2,896, and 336 s in place of 693 s).
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Worst slack of each corner, beside the stock final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# Repeatable runs
# Two threads share the pin access and detailed routing, most of the flow's time. The count is fixed, so every
# host runs the same threads, and a run on one thread gave the same database at every step from floorplan on.
export OR_SEED = 42
export NUM_CORES = 2
