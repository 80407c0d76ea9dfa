# ORFS design configuration of mb_sar on sky130hd

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = mb_sar
export DESIGN_NICKNAME = mb_sar
export PLATFORM        = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_SOURCE)/../rtl/mb_sar.sv)
export SDC_FILE      = $(FLOW_SOURCE)/constraint.sdc

# Yosys's own reader stops at the size casts in mb_sar, so synthesis reads the RTL through slang
export SYNTH_HDL_FRONTEND = slang

# ORFS unsets SDC_FILE before CTS, so the post-CTS hook reads the constraints under this name
export MB_SAR_SDC    = $(SDC_FILE)

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl
