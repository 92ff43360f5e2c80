FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = adc_ctrl
export DESIGN_NICKNAME = adc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/adc_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/adc_ctrl.sdc

# The slowest and fastest of the kit's views at 1.60 and 1.95 V, which lie beyond the supply range.
# ss at 100 C gave 20 ps less setup slack than at -40 C, and ff at -40 C less hold slack than at 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# two straps of the kit's power grid each way
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 74.8
export PLACE_DENSITY = 0.5
