export DESIGN_NAME = biquad_ctrl
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(FLOW_DIR)/../rtl/biquad_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/biquad_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Both are repaired with the SDC's derates. At 1.60 V these cells are slower cold than hot, so the slow
# view is the -40 C one, and -40 C is also the faster of the 1.95 V views.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A few dozen cells. The die is set by hand because the met5 straps of the stock grid have a 27.2 um pitch.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.52 54.4
export PLACE_DENSITY = 0.5

export RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
export OR_SEED = 1
