# The pin access study on sky130hd: our cells fixed in R0 and MX rows at every offset to
# the met1 tracks, with the rest placed and everything routed by the flow

STUDY_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = pin_access
export PLATFORM = sky130hd

export SYNTH_NETLIST_FILES = $(STUDY_DIR)/pin_access.v
export SDC_FILE = $(STUDY_DIR)/constraint.sdc

# 20 rows; the core starts on a site and on a met1 track pitch, as in a flow-sized design
export DIE_AREA = 0 0 170.2 76.16
export CORE_AREA = 10.12 10.88 160.08 65.28

export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(STUDY_DIR)/place.tcl

# A route that has not converged by then will not, and the report keeps what is left.
export DETAILED_ROUTE_END_ITERATION ?= 20

include $(STUDY_DIR)/../../flow/eslice.mk
