# ts_cal_logic through the stock ORFS flow on sky130hd, run by synth/flow/run_flow.py

FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ts_cal_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/ts_cal_logic.sv
export SDC_FILE = $(FLOW_PROJECT)/synth/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# small die
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

# The flow repairs every corner it is given. The hot slow corner is timed afterwards on the
# routed design by synth/flow/corners.tcl, because a second Liberty file for one corner only
# replaces the first.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# The port delays count from the mean clock arrival, which is known only once the tree is
# built, so timing is repaired after the constraints are read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_PROJECT)/synth/flow/post_cts.tcl
export CAL_LOGIC_SDC = $(SDC_FILE)
