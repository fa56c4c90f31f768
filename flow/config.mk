FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = xo_cal
export PLATFORM = sky130hd
export NUM_CORES = 2

export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/xo_cal.sv)
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both signoff corners, not at the platform's typical one
SC_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
RCX_RULES_DIR = $(PDK_ROOT)/sky130A/libs.tech/openlane
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_RCX_RULES = $(RCX_RULES_DIR)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(RCX_RULES_DIR)/rules.openrcx.sky130A.min.calibre
export HOLD_SLACK_MARGIN = 0.1

# 30 flops, about 1900 um^2 of cells at 57% of the core
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.5

export OR_SEED = 1
