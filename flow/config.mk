# Receive lane logic on asap7

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export LOGIC_FLOW_DIR := $(FLOW_DIR)
export LOGIC_SDC := $(FLOW_DIR)/rx_logic.sdc

# Design
export PLATFORM = asap7
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_SDC)

# Corners: synthesise at the slow one in RVT, repair at both
# Repair may swap a cell to its LVT twin, which the error counter's path needs at the slow corner.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) $(subst PLACEHOLDER,L,$(WC_NLDM_LIB_FILES_T))
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES) $(subst PLACEHOLDER,L,$(BC_NLDM_LIB_FILES_T))
export ADDITIONAL_LEFS = $(PLATFORM_DIR)/lef/asap7sc7p5t_28_L_1x_220121a.lef
export ADDITIONAL_GDS = $(PLATFORM_DIR)/gds/asap7sc7p5t_28_L_220121a.gds
export FILL_CELLS = $(addsuffix R,$(FILL_CELLS_T)) $(addsuffix L,$(FILL_CELLS_T))

# Flip-flops of drive x1
# Synthesis mapped all 834 rising-edge registers to the x4 flip-flop, whose pins made detailed
# routing a quarter longer. The kit's list is restated, since the platform sets its own after this file.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* DFFHQx4_ASAP7_75t_* DFFLQx4_ASAP7_75t_*

# Floorplan and placement
# Pad every cell by a site on each side. Pin access between abutting cells took about 7 CPU
# minutes at each of global and detailed routing, and the padding needs the lower utilisation.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing repair after the tree, with the port budgets measured on it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 10

# Routing has room to spare, so place for timing alone
export GPL_ROUTABILITY_DRIVEN = 0

# Route on M2 to M5, which carried all but a few microns of the wire
export MAX_ROUTING_LAYER = M5

# Skip the flow's own timing reports, since the bench times the routed layout
export SKIP_REPORT_METRICS = 1
