export PLATFORM = asap7
export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller

export FLOW_DESIGN := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DESIGN)/../rtl/controller.sv
export VERILOG_INCLUDE_DIRS = $(FLOW_DESIGN)/../rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN)/constraint.sdc

# slow corner for synthesis, both corners for repair and sign-off
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# ps, the unit of the asap7 libraries
export HOLD_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

export OR_SEED = 1
