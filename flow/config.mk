export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = klarit
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(KLARIT_ROOT)/rtl/*.sv))
export SDC_FILE = $(KLARIT_ROOT)/flow/constraint.sdc

# The SDC is sourced again once the clock tree is built, and the flow has unset SDC_FILE by then.
export KLARIT_SDC = $(KLARIT_ROOT)/flow/constraint.sdc
export POST_CTS_TCL = $(KLARIT_ROOT)/flow/post_cts.tcl

# CORNERS
# The slow library (ss, 1.60 V, 100 C) and the fast one (ff, 1.95 V, -40 C) bound the slice's own slow and fast
# corners (ss, 1.71 V, 85 C and ff, 1.89 V, -40 C), which the kit's Liberty set does not hold.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# Without abc the adders keep the flow's own fast architectures, which abc turns into ripple chains.
export SYNTH_ARGS = -noabc

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# One free site each side of every cell. Without it the router starts from thousands of met1 shorts between the
# pins of abutting small cells, and pin access and repair take most of its time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# TIMING REPAIR
# Repair after the tree runs in POST_CTS_TCL, where the SDC's port budgets see the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN = 0.10
export TNS_END_PERCENT = 100
# Repair aims 0.1 ns past zero, because each netlist change moves the placement by about that much.
export SETUP_SLACK_MARGIN = 0.10

# RUN
export OR_SEED = 7
export NUM_CORES = 4
