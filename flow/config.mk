# PWM logic on sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pwm_logic
export DESIGN_NICKNAME = pwm_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/pwm_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair and time at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Build the clock trees without dummy loads
# A dummy load's output drives no wire, so the SPEF leaves it unannotated and the
# flow script would refuse it. The other two arguments are the stock ones.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# The die holds two met4 and met5 straps of the stock grid
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
