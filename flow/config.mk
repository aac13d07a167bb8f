# Gain logic of the Zarvia VGA through the stock ORFS flow on sky130hd.
ZV_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ZV_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = gain_ctrl
export DESIGN_NICKNAME = gain_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ZV_FLOW)/../rtl/gain_ctrl.sv
export SDC_FILE           = $(ZV_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the stock flow repairs one corner unless given both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(ZV_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(ZV_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 15 flip-flops, about 1300 um2 of cells after repair: a 49 um core holds two met4 and met5 straps
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# repair a little past zero, so the final extraction keeps both slacks positive
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# one report a corner after the final extraction (setup and hold, each corner alone)
export POST_FINAL_REPORT_TCL = $(ZV_FLOW)/corners.tcl
