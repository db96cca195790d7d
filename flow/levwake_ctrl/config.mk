export DESIGN_NAME = levwake_ctrl
export PLATFORM = sky130hd

LEVWAKE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
LEVWAKE_FLOW := $(LEVWAKE_ROOT)/flow/levwake_ctrl
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KIT_DRC_EXCLUDE := $(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells

export VERILOG_FILES = $(LEVWAKE_ROOT)/rtl/levwake_ctrl.sv
export SDC_FILE = $(LEVWAKE_FLOW)/constraint.sdc

# the rtl uses typedef enum, always_ff and logic
export SYNTH_HDL_FRONTEND = slang

# repair both corners, not the typical library alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# the kit lists cells that fail its own layout rules, among them the delay buffer that hold
# repair picks by default (clkdlybuf4s15_1, two licon.8a errors in Magic each)
ifeq ($(wildcard $(KIT_DRC_EXCLUDE)),)
$(error $(KIT_DRC_EXCLUDE) not found)
endif
export DONT_USE_CELLS += $(strip $(file < $(KIT_DRC_EXCLUDE)))

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

# the tie cell needs a site of space each side, legalised at every step that moves cells
export PRE_DETAIL_PLACE_TCL = $(LEVWAKE_FLOW)/tie_padding.tcl
export PRE_CTS_TCL = $(LEVWAKE_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LEVWAKE_FLOW)/tie_padding.tcl

# two threads, because the flow runs beside ngspice jobs
export NUM_CORES = 2
