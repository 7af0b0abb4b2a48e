# jolic_ctrl through the stock ORFS flow on sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIB_DIR      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = jolic_ctrl
export PLATFORM    = sky130hd

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# Synthesis
# The ripple adder map is slow on the loop filter's wide sums, so we leave adders to ABC. The flow
# can't read the ABC period from our SDC, which keeps it in a variable.
export ADDER_MAP_FILE         :=
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
# The core margin keeps the via stacks of a power stripe on the core edge clear of the met3 pins.
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# Repair
export TNS_END_PERCENT    = 10
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Router seed
export OR_SEED = 7
