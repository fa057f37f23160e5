# The pin access study on sky130hd: our cells fixed in R0 and MX rows at every offset to
# the met1 tracks, with the rest placed and everything routed by the flow

STUDY_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = pin_access
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(STUDY_DIR)/pin_access.v
export SDC_FILE = $(STUDY_DIR)/constraint.sdc

# 20 rows, with the core on the site grid and on the met1 track pitch, as the flow's own
# floorplan puts it
export DIE_AREA = 0 0 170.2 76.16
export CORE_AREA = 10.12 10.88 160.08 65.28

export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(STUDY_DIR)/place.tcl

# Detailed routing stops after 20 iterations, and its report keeps what is left.
export DETAILED_ROUTE_END_ITERATION ?= 20

include $(STUDY_DIR)/../../flow/eslice.mk
