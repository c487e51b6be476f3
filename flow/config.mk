# seisense controller on sky130hd

export DESIGN_NAME     = seisense_ctrl
export DESIGN_NICKNAME = seisense_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/sense_cal.sv $(DESIGN_DIR)/../rtl/seisense_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = WORDS $(WORDS)
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# Floorplan and placement
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Repair at both timing corners
# The platform gives the typical view alone, so the flow would otherwise repair hold at tt only.
# The slow view is the kit's ss at -40 C and 1.60 V, the nearest to the macro's own ss corner (1.62 V),
# and it is slower than ss at 100 C. The fast view is the fastest in the kit.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
