# PATHS
# The flow runs from its own install, so every path counts from this file.
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# CORNERS
# The stock flow repairs one corner unless it is given each of them. Slow
# and hot is in the repair as well as in the final timing, since some cells
# are slower at ss 100 C than at ss -40 C, and a third corner adds little to
# a flow of a few hundred cells.
export CORNERS = slow fast slow_hot
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_HOT_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib

# SYNTHESIS
# ABC's target in ps, which the stock flow would otherwise pick out of the
# SDC's text. The half period is the shortest window between two flops.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# MACHINE
# CI runs the flow beside many simulations.
export NUM_CORES = 2
