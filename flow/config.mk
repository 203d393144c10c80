# hopcal on sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = hopcal
export DESIGN_NICKNAME = hopcal
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../logic/hopcal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# timing corners
# sky130hd is slower at -40 C than at 100 C at 1.60 V, so the slow corner is repaired at both ends.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow_cold slow_hot fast
export SLOW_COLD_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Routed timing reads slow cells with maximum RC and fast cells with minimum RC.
RCX_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(RCX_DIR)/rules.openrcx.sky130A.min.calibre

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# One free site beside each cell clears most of the first routing pass's met1 shorts at the pins,
# which saves two router passes.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Detailed routing reuses the pin access that global routing has already computed: computing it
# again costs as much CPU time as the rest of the route stage.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

export NUM_CORES = 2
