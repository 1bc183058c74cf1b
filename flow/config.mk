# RHOTA trim logic on sky130hd

FLOW_FOLDER := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rhota_trim
export DESIGN_NICKNAME = rhota_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_FOLDER)../rtl/rhota_trim.sv
export SDC_FILE = $(FLOW_FOLDER)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Size the floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Repair at the slow and fast corners
# Both are taken cold. At 1.6 V the cold library gave 0.5 ns less setup slack than the one at
# 100 C, and at 1.95 V it gave the least hold slack.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Keep synthesis off the low-power cells
# The platform appends its own list to this one.
export DONT_USE_CELLS = sky130_fd_sc_hd__lpflow_*
