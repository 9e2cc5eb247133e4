# Register interface on sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = jonpzdrv_regs
export DESIGN_NICKNAME = jonpzdrv_regs
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/jonpzdrv_regs.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair timing at the slowest and fastest cells at the logic supply's ends. At 1.60 V the
# cells are slower at -40 C than at 100 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
# Keep the met3 edge pins clear of the grid's via stacks at the core's edge, which held the
# router on a smaller die
export CORE_MARGIN = 4
# At 0.55 with the 2x clock tree the final rule check found one li1 marker at a flip-flop's output
export PLACE_DENSITY = 0.50

# Build a tree for the gated bus clock only. The free-running clock reaches just the clock gate
# and the wake-up synchronizer, where a balanced tree's buffers drew about 8 uW with the bus idle.
# Build it from 2x clock buffers without dummy loads, because the 16x buffers and dummy loads that
# the flow chose drew 4.2 uW of 9.7 uW through another device's writes at 400 kHz.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets bus_clk \
  -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2 -dont_use_dummy_load

# Repair timing once the tree is built, with the port budgets taken from its mean arrival.
# SDC_FILE is unset by then, so the hook reads the path under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export REGS_SDC_FILE = $(FLOW_DIR)/constraint.sdc
