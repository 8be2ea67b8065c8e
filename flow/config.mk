FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = croleap_trim
export DESIGN_NICKNAME = croleap_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/croleap_trim.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow bench times each corner alone with the PDK's minimum or maximum RC
# rules, which the flow's own extraction does not match, so hold is repaired
# with a margin.
export HOLD_SLACK_MARGIN = 0.1
