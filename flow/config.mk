export DESIGN_NAME = dcl
export PLATFORM = sky130hd

FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_SOURCE)../rtl/dcl.sv
export SDC_FILE = $(FLOW_SOURCE)dcl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.6

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 1
