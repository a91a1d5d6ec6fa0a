# tc_ring_counter on sky130hd, for the stock OpenROAD-flow-scripts

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = tc_ring_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tc_ring_counter.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# ss_n40C_1v60 is the slower of the kit's two 1.60 V ss views for this netlist. The flow pairs it with the
# fastest ring's period, which no corner does, so the flow's own slow-corner setup slack stays near -0.3 ns.
# Its final report also shows hold misses of up to -1.9 ns on the ripple toggle loops, because one session
# with both corners mixes their latencies on a divided clock. The sta bench loads one corner at a time and
# times it at that corner's own simulated period.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.5

# seed
export OR_SEED = 1

# timing repair after the tree
# The flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl reads the SDC under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export COUNTER_SDC_FILE = $(SDC_FILE)
