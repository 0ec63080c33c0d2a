# PROJECT_ROOT is given by flow/run.sh
export DESIGN_NAME = march_cm
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/march_cm.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Yosys's own reader stops at the controller's function return statements, so the
# SystemVerilog goes through slang.
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# CORNERS
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# Repair runs in POST_CTS_TCL on the SDC sourced again with ::clock_tree_built set, which is
# the state flow/sta.tcl times the routed design in. ORFS clears SDC_FILE before CTS, so the
# path is passed as MARCH_SDC.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export MARCH_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
