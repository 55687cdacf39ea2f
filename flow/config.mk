# baton_ctrl on sky130hd

BATON_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BATON_ROOT := $(patsubst %/,%,$(dir $(BATON_FLOW)))
BATON_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = baton_ctrl
export DESIGN_NICKNAME = baton_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(BATON_ROOT)/rtl/baton_ctrl.sv
export SDC_FILE = $(BATON_FLOW)/baton_ctrl.sdc

# Timing corners
# The slow corner is cold because sky130hd cells at 1.60 V are slower at
# -40 C than at 100 C (inv_1 and dfxtp_1 tables, temperature inversion).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BATON_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(BATON_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40

# Run time
export NUM_CORES ?= 2
