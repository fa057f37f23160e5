# es_block on sky130hd with OpenROAD-flow-scripts

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ESLICE_ROOT := $(abspath $(BLOCK_DIR)/..)
ESLICE_LEFS := $(sort $(wildcard $(ESLICE_ROOT)/cells/*/*.lef))

export DESIGN_NAME = es_block
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/es_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# The GDS list follows the LEF list, so that a cell whose GDS was not built stops the
# flow instead of dropping out of the block.
export ADDITIONAL_LEFS = $(ESLICE_ROOT)/tech/es_slice_site.lef $(ESLICE_LEFS)
export ADDITIONAL_LIBS = $(ESLICE_ROOT)/lib/eslice__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(patsubst %.lef,$(ESLICE_ROOT)/build/gds/%.gds,$(notdir $(ESLICE_LEFS)))

export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/supplies.tcl
export POST_GLOBAL_PLACE_TCL = $(BLOCK_DIR)/followers.tcl

export CORE_UTILIZATION = 40
