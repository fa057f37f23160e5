export DESIGN_NAME = accumulator
export PLATFORM = sky130hd

CLIENT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(CLIENT_DIR)/accumulator.v
export SDC_FILE = $(CLIENT_DIR)/constraint.sdc

export CORE_UTILIZATION = 40

include $(CLIENT_DIR)/../flow/eslice.mk
