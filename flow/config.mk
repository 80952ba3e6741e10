# OpenROAD-flow-scripts design: every Elkeep domino cell, eight times, between kit flops
# (issue 5, deliverable 6). Run through `python -m elkeep.flow.block run`, which sets
# WORK_HOME under build/flow/, the views below and ELKEEP_CELLS (the cells, from their
# descriptions; flow/elkeep_cells.tcl reads it).
export DESIGN_NAME     = elkeep_block
export DESIGN_NICKNAME = elkeep_block
export PLATFORM        = ihp-sg13g2

ELKEEP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ELKEEP_ROOT := $(abspath $(ELKEEP_FLOW)/..)
# for constraint.sdc, which the flow reads from a copy in its results folder
export ELKEEP_FLOW_DIR := $(ELKEEP_FLOW)

# Our cells' views. The runner overrides these (one place) to run against a stand-in.
ELKEEP_LEF      ?= $(ELKEEP_ROOT)/lef/elkeep.lef
ELKEEP_GDS      ?= $(foreach cell,$(ELKEEP_CELLS),$(ELKEEP_ROOT)/build/gds/$(cell).gds)
ELKEEP_TYP_LIB  ?= $(ELKEEP_ROOT)/lib/elkeep_typ_1p20V_25C.lib
ELKEEP_SLOW_LIB ?= $(ELKEEP_ROOT)/lib/elkeep_slow_1p08V_125C.lib
ELKEEP_FAST_LIB ?= $(ELKEEP_ROOT)/lib/elkeep_fast_1p32V_m40C.lib

export ADDITIONAL_LEFS      = $(ELKEEP_LEF)
export ADDITIONAL_GDS       = $(ELKEEP_GDS)
export ADDITIONAL_TYP_LIBS  = $(ELKEEP_TYP_LIB)
export ADDITIONAL_SLOW_LIBS = $(ELKEEP_SLOW_LIB)
export ADDITIONAL_FAST_LIBS = $(ELKEEP_FAST_LIB)
# Time (and repair) at every corner of our Liberty: setup is signed off at typ and slow,
# hold at fast (and typ, slow); block.SIGNOFF.
export CORNERS = typ slow fast

export VERILOG_FILES = $(ELKEEP_FLOW)/elkeep_block.v
export SDC_FILE      = $(ELKEEP_FLOW)/constraint.sdc
# Keep our gates as drawn: no resizing, no removal, no buffering inside them.
export PRE_FLOORPLAN_TCL = $(ELKEEP_FLOW)/dont_touch.tcl
export PRE_CTS_TCL       = $(ELKEEP_FLOW)/cts_clock_pins.tcl
# The flow's CTS arguments without dummy loads: a dummy buffer's output floats, and the
# kit's LVS then finds that pin in the schematic only.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# About 2300 um2 of cells (31 flops, 16 domino gates): a core of 84 um square keeps the
# utilization near a third. The platform's power ring wants about 18 um around the core.
export DIE_AREA  = 0 0 120.96 120.96
export CORE_AREA = 18.24 18.9 102.72 102.06
export PLACE_DENSITY = 0.50

# Fill cells only: the kit decaps next to our cells break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export TNS_END_PERCENT = 100
export OR_SEED = 42
