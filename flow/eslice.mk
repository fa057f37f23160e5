# eslice cells in an OpenROAD-flow-scripts design on sky130hd.
#
# Include this file from your own config.mk:
#
#     include /path/to/eslice/flow/eslice.mk
#
# The paths below are taken from this file's own place, so the include line is all a
# design folder needs. Our LEF and Liberty are committed. The GDS is built by `make gds` in
# the eslice checkout, and the flow will not start synthesis without it, because it lists
# every GDS file among the prerequisites of its first step.

ESLICE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ESLICE_ROOT := $(abspath $(ESLICE_FLOW)/..)
ESLICE_CELLS := $(sort $(notdir $(basename $(wildcard $(ESLICE_ROOT)/cells/*/*.lef))))

# views; the site LEF comes first, because the slices' LEF names its site
export ADDITIONAL_LEFS += $(ESLICE_ROOT)/tech/es_slice_site.lef
export ADDITIONAL_LEFS += $(foreach cell,$(ESLICE_CELLS),$(ESLICE_ROOT)/cells/$(cell)/$(cell).lef)
export ADDITIONAL_LIBS += $(ESLICE_ROOT)/lib/eslice__tt_025C_1v80.lib
export ADDITIONAL_GDS += $(ESLICE_CELLS:%=$(ESLICE_ROOT)/build/gds/%.gds)

# full adders
export ADDER_MAP_FILE ?= $(ESLICE_FLOW)/adders.v

# The carry step runs as POST_SYNTH_TCL unless your config already sets that hook. In
# that case, end your own script with
#
#     source $::env(ESLICE_POST_SYNTH_TCL)
#
# so that both run.
export ESLICE_POST_SYNTH_TCL := $(ESLICE_FLOW)/carry_on_ci.tcl
export POST_SYNTH_TCL ?= $(ESLICE_POST_SYNTH_TCL)
