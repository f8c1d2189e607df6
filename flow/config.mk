FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/wake_seq.sv
export SDC_FILE = $(FLOW_SOURCE)/wake_seq.sdc

# repair at both corners, not the platform's typical one
# Both views lie outside the supply range (1.71 to 1.89 V), on the pessimistic side.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The met4 straps sit 13.6 um into the core and every 27.1 um. A 60 um core keeps their via
# stacks off the die edges, where the pins are placed on met2 and met3.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
