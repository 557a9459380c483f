# jtp_trim_reg on sky130hd, for the stock OpenROAD-flow-scripts Makefile

export DESIGN_NAME = jtp_trim_reg
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/jtp_trim_reg.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
# The 50 um core is wide enough to hold both supplies' met4 and met5 straps,
# which the platform's grid spaces 27 um apart.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5

# timing corners
# Slow is ss at -40 C and 1.60 V. At this supply the cold cells are the
# slower ones (dfrtp_1 clock to Q is 3 to 4 % longer than at 100 C), and
# 1.60 V is the kit's nearest file below 1.62 V. Fast is ff at -40 C and
# 1.95 V, the kit's highest ff supply, 30 mV short of 1.98 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
