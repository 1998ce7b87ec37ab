# SAR calibration logic on sky130hd

# Take paths from this file, because make runs in $(FLOW_HOME)
SAR_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# Design
export DESIGN_NAME = sar_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(SAR_FLOW_DIR)/../rtl/sar_cal.sv)
export SDC_FILE = $(SAR_FLOW_DIR)/sar_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# At 1.60 V the kit's cells are slower at -40 C than at 100 C, so the cold library is the slow corner.
SAR_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins
# The hold margin covers the 5% derate that the timing check adds, with about 0.1 ns to spare.
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# Floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
