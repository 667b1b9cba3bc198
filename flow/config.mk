FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)
PDK_ROOT ?= /opt/pdk
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kokmod_logic
export DESIGN_NICKNAME = kokmod_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/kokmod_logic.sv
export SYNTH_HDL_FRONTEND = slang
# Adders are left to ABC. The full adders that Yosys extracts put three carry stages between therm
# and the registers, about 3 ns more at the slow corner.
export ADDER_MAP_FILE :=
export SDC_FILE = $(FLOW_DIR)kokmod_logic.sdc

# CORNERS
# Of the two 1.60 V views, the cold one is the slower on this logic and matches the macro's slow corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 1

# PORTS
# The pins face the comparator latches and the DAC drivers a few microns away. A port buffer would
# take a quarter of the 1 ns select budget at the slow corner, so the ports are left unbuffered.
export DONT_BUFFER_PORTS = 1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# TIMING REPAIR AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export KOKMOD_SDC = $(SDC_FILE)
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)padding.tcl
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corners.tcl
