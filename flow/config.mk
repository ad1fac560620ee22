# lapwing_ctrl on sky130hd

# Design
export DESIGN_NAME = lapwing_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))../rtl/lapwing_ctrl.sv
export SDC_FILE = $(dir $(DESIGN_CONFIG))lapwing_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# Timing corners
# The kit's Liberty reaches neither 125 C nor 1.98 V, so ss_100C_1v60 and
# ff_n40C_1v95 are the slow and fast corners. Both are repaired.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold with 0.1 ns to spare
export HOLD_SLACK_MARGIN = 0.1
