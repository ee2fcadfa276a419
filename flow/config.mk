FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = pa_cal
export DESIGN_NICKNAME = pa_cal
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/pa_cal.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# a fixed core, wide enough for the met4 and met5 power straps
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 65.28
export PLACE_DENSITY = 0.5

# repair at the slow and the fast corner. run.py times the cold and the hot library of each with a 5% derate, which
# covers the 5 C that the hot libraries stop short of 105 C and the 0.03 V that the fast ones stop short of 1.98 V.
export LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.3
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED = 7
