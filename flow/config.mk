# ORFS configuration of the calibration logic wsq_cal on sky130hd.
# usage: make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow TARGET
WSQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wsq_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(WSQ_ROOT)/rtl/wsq_clkin.sv $(WSQ_ROOT)/rtl/wsq_clkgate.sv $(WSQ_ROOT)/rtl/wsq_cal.sv
export SDC_FILE = $(WSQ_ROOT)/flow/wsq_cal.sdc
# SDC_FILE is unset by the time of POST_CTS_TCL.
export WSQ_SDC := $(WSQ_ROOT)/flow/wsq_cal.sdc
export SYNTH_HDL_FRONTEND = slang
# Keep the state register as written, so that the SDC can name it.
export SYNTH_ARGS = -nofsm

# Slow and fast Liberty for repair; synthesis maps at the platform's typical view.
export CORNERS = slow fast
# Of two views of the same cells in one corner the later binds: ss_n40C_1v60, the slower.
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
# Port budgets follow the tree: repair after CTS in flow/post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WSQ_ROOT)/flow/post_cts.tcl
# The NAND on clk: kept, and fixed at the clk pin; cmp and detect side by side.
export PRE_FLOORPLAN_TCL = $(WSQ_ROOT)/flow/pre_floorplan.tcl
export PRE_IO_PLACEMENT_TCL = $(WSQ_ROOT)/flow/pre_io_placement.tcl
export POST_GLOBAL_PLACE_TCL = $(WSQ_ROOT)/flow/post_global_place.tcl

# About 190 cells and 2,000 um2 from synthesis, 60% of the core before repair.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.5

export NUM_CORES ?= 2
