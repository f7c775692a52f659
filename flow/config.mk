# Correction logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = correction
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/correction.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Yosys's abc writes its scratch files under TMPDIR
export TMPDIR = /tmp

# Slow and fast corners
# The slow corner is cold because the cells are slower at 1.60 V and -40 C than at 100 C
# (temperature inversion, about 0.25 ns less setup slack on this block). Both libraries lie beyond
# the converter's own corners of 1.7 V to 1.9 V and 0 C to 85 C. Synthesis still maps with the
# platform's typical library.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.1 ns, which leaves room for the parasitics extracted after routing
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
