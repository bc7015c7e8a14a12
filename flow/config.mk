export FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export PLATFORM = asap7
export DESIGN_NAME = hcg_ctrl
export DESIGN_NICKNAME = hcg_ctrl

# every module of the logic but the co-simulation wrapper
export VERILOG_FILES = $(filter-out %/hcg_cosim.sv,$(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# synthesis on the slow libraries, timing and repair at the slow and fast corners
export ASAP7_USE_VT = SLVT
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# Each repair works on the worst 5 % of the violating endpoints and always on the worst path.
# At 100 % a run with a path the flow cannot mend spent 8 minutes in repair after CTS and
# global routing.
export TNS_END_PERCENT = 5

# repair iterations
# No stock script passes MAX_REPAIR_TIMING_ITER on, so a hook adds it to every repair_timing
# call of the floorplan, CTS and global routing.
export MAX_REPAIR_TIMING_ITER = 500
export PRE_FLOORPLAN_TCL = $(FLOW_SOURCE)/repair_iterations.tcl
export PRE_CTS_TCL = $(FLOW_SOURCE)/repair_iterations.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCE)/repair_iterations.tcl

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
