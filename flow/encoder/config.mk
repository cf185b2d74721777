# Encoder on sky130hd

ENCODER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ENCODER_ROOT := $(abspath $(ENCODER_FLOW_DIR)/../..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(ENCODER_ROOT)/rtl/encoder.sv
export SDC_FILE = $(ENCODER_FLOW_DIR)/constraint.sdc

# Timing corners
# The kit has no view at the converter's corners, so each side takes the
# pessimistic neighbour. Slow (ss, 1.71 V, -40 C) takes 1.60 V, the lower of
# the two supplies at -40 C. Fast (ff, 1.89 V, 85 C) takes 1.95 V at -40 C,
# because the cold ff view is faster than the 100 C one at 1.95 V
# (dfrtp_1 clock to Q 0.180 against 0.192 ns), and it also covers the cold
# end of the converter's temperature range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Cells kept out
# The GDS of clkdlybuf4s15_1 carries licon.8a errors of its own, which the
# router does not see and Magic's DRC of the routed block does.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Repair and routing
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export OR_SEED = 1
export NUM_CORES = 1
