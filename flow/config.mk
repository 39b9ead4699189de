export DESIGN_NAME     = lane_logic
export DESIGN_NICKNAME = lane_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/prbs7_checker.sv \
                       $(PROJECT_ROOT)/rtl/tx_core.sv \
                       $(PROJECT_ROOT)/rtl/rx_core.sv \
                       $(PROJECT_ROOT)/rtl/lane_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# CORNERS
# Every step repairs and reports at all three libraries, never at the platform's typical library
# alone. The cells are slower at -40 C than at 100 C on the 1.60 V supply, so the slow corner
# has a cold library beside the hot one.
LIBERTY_HOME = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow cold fast
export SLOW_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# The platform's adder map turns every adder and counter into a ripple chain of fa and ha
# cells, about 0.4 ns a bit at the slow corner. Left to ABC, adders keep Yosys' own
# parallel-prefix carry.
export ADDER_MAP_FILE =

# FLOORPLAN AND PLACEMENT
# Only the inputs are buffered. The flow's output buffer, a delay cell, took 0.68 ns at ss and
# -40 C, where the rx clock tree's latency of about 1.9 ns leaves the output ports' flip-flops
# about 1 ns of their quarter period.
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export BUFFER_PORTS_ARGS = -inputs

# REPAIR
# Setup is repaired to 0.2 ns over zero, because with placement alone the slow corner's
# worst routed slack moved by about 0.2 ns between versions of the logic.
export TNS_END_PERCENT    = 100
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.2

# REPORTS
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
