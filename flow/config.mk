# sar_ctrl in sky130_fd_sc_hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/sar_ctrl.sdc

export WORK_HOME ?= $(PROJECT_DIR)/build/flow/orfs
export NUM_CORES ?= 2

# Slow and fast libraries
# Hold is repaired at ff_n40C_1v95 rather than ff_100C_1v95, whose clock-to-Q is about 6%
# longer and would use up the 5% early derate.
PDK_ROOT ?= /opt/pdk
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree. CTS buffers the root clock alone, which reaches the frame counter and the 14 clock
# gates, in the kit's two smallest clock buffers, with no dummy loads and no insertion-delay
# buffers; each gate drives its own two to ten flip-flops directly, and hold is repaired in the
# data paths, which switch a few times a frame, rather than in the clock. Left to itself the flow
# built a three-buffer tree of clkbuf_4 behind every gate and balanced the trees with delay
# buffers and a bufinv_16 load, which drew 14.3 uW of the controller's 27.2 uW at tt; this tree's
# three buffers draw 3.0 uW (power from a VCD of the routed netlist, doc/failures.md).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk \
  -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2} -dont_use_dummy_load -no_insertion_delay

# Floorplan
export CORE_UTILIZATION = 40

# Detailed router's seed
export OR_SEED = 1
