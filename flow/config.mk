# Flow configuration of pukari_cal

export DESIGN_NAME = pukari_cal
export DESIGN_NICKNAME = pukari_cal
export PLATFORM = sky130hd

# this folder
PUKARI_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# SystemVerilog (typedef enum, always_ff, generate-if with $fatal) through slang
export VERILOG_FILES = $(abspath $(PUKARI_FLOW_DIR)/../rtl/pukari_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PUKARI_FLOW_DIR)/constraint.sdc
# 100 ns for ABC, which reads the period in ps
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Repair and timing at the slow and the fast corner, both in every stage
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Timing repair after the tree runs in post_cts.tcl, once the port budgets count from
# the tree's mean arrival; SDC_FILE is erased in the cts stage, so the path goes by its own name
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PUKARI_FLOW_DIR)/post_cts.tcl
export PUKARI_CAL_SDC = $(PUKARI_FLOW_DIR)/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# Worst slack of each corner after routing, into reports/.../6_corners.rpt
export POST_FINAL_REPORT_TCL = $(PUKARI_FLOW_DIR)/report_corners.tcl
