# vco_cal on sky130hd

export DESIGN_NAME = vco_cal
export PLATFORM = sky130hd

CAL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
CAL_ROOT := $(abspath $(CAL_FLOW_DIR)/../..)
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(CAL_ROOT)/rtl/vco_cal.sv
export SDC_FILE = $(CAL_FLOW_DIR)/constraint.sdc

# ABC maps with the typical library, which is about twice as fast as the slow
# corner, so its target is half the div period. The adder map is dropped,
# because the kit's half-adder chain misses that period at the slow corner.
export ABC_CLOCK_PERIOD_IN_PS = 2500
export ADDER_MAP_FILE :=

# Slow and fast corners. At 1.6 V the slow library at -40 C is slower than the
# one at 100 C, and the fast one at -40 C has the least hold slack.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
