# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the control logic
# ----------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = rotator_control
export DESIGN_NICKNAME    = rotator_control
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(RTL_DIR)/rotator_logic.sv \
                            $(RTL_DIR)/rotator_drivers.sv \
                            $(RTL_DIR)/rotator_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export CONTROL_SDC        = $(FLOW_DIR)/constraint.sdc

export NUM_CORES          = 2

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The stock flow repairs one corner unless both are named.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.60

# The drivers are the output stage and the code inputs each reach one
# flip-flop, so no port buffers are added. A buffer on code_clk would also
# stand ahead of the clock stop NAND.
export DONT_BUFFER_PORTS  = 1

# The hand-picked cells keep their sizes and the code_clk net its one load.
export PRE_FLOORPLAN_TCL  = $(FLOW_DIR)/dont_touch.tcl

export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Port budgets follow the built tree, so timing is repaired after it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Route and fill
# ----------------------------------------------------------------------------

# No decaps: they leak into the power-down current.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
