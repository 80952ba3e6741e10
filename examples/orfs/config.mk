# Elkeep example for OpenROAD-flow-scripts, and the project's routed block: every Elkeep
# domino cell, eight times, between kit flops (elkeep_block.v, written from the cell
# descriptions by `python -m elkeep.flow.block verilog`), routed on ihp-sg13g2. Copy this
# folder, build Elkeep's views once (`make` in the Elkeep checkout), then
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/config.mk ELKEEP_ROOT=/path/to/elkeep
# (ELKEEP_ROOT defaults to the checkout this folder sits in, two levels up). In the
# checkout, `make block` (`python -m elkeep.flow.block run`) runs this same design with
# the sign-off: OpenSTA at every corner, the kit's DRC and LVS.
export DESIGN_NAME     = elkeep_block
export DESIGN_NICKNAME = elkeep_block
export PLATFORM        = ihp-sg13g2

EXAMPLE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ELKEEP_ROOT ?= $(abspath $(EXAMPLE_DIR)/../..)

# Our cells' views: the abstracts (antenna data per pin; CoreSite is the kit's), the
# layouts and one Liberty per corner. The runner overrides these to run a stand-in.
ELKEEP_LEF      ?= $(ELKEEP_ROOT)/lef/elkeep.lef
# Our cells by name, for the hooks and the SDC: the runner sets them from the cell
# descriptions; here they are read from the LEF otherwise.
ifeq ($(origin ELKEEP_CELLS),undefined)
ELKEEP_CELLS := $(shell sed -n 's/^MACRO //p' $(ELKEEP_LEF))
endif
export ELKEEP_CELLS
ELKEEP_GDS      ?= $(foreach cell,$(ELKEEP_CELLS),$(ELKEEP_ROOT)/build/gds/$(cell).gds)
ELKEEP_TYP_LIB  ?= $(ELKEEP_ROOT)/lib/elkeep_typ_1p20V_25C.lib
ELKEEP_SLOW_LIB ?= $(ELKEEP_ROOT)/lib/elkeep_slow_1p08V_125C.lib
ELKEEP_FAST_LIB ?= $(ELKEEP_ROOT)/lib/elkeep_fast_1p32V_m40C.lib

# The platform adds its own files to each of these (+=); ADDITIONAL_LIBS alone is never read.
export ADDITIONAL_LEFS      = $(ELKEEP_LEF)
export ADDITIONAL_GDS       = $(ELKEEP_GDS)
export ADDITIONAL_TYP_LIBS  = $(ELKEEP_TYP_LIB)
export ADDITIONAL_SLOW_LIBS = $(ELKEEP_SLOW_LIB)
export ADDITIONAL_FAST_LIBS = $(ELKEEP_FAST_LIB)
# Time (and repair) at every corner of our Liberty: the block's sign-off holds setup at
# typ and slow, hold at fast (and typ, slow); block.SIGNOFF.
export CORNERS = typ slow fast
# Domino cells are instantiated, never mapped or swapped in by synthesis or repair (their
# Liberty says dont_use too; the platform adds its own list).
export DONT_USE_CELLS = $(ELKEEP_CELLS)

export VERILOG_FILES = $(EXAMPLE_DIR)/elkeep_block.v
export SDC_FILE      = $(EXAMPLE_DIR)/constraint.sdc

# Elkeep's flow hooks: our gates and their input nets dont_touch from floorplan on (no
# resizing, no buffering that rewires a gate), lifted for clock_tree_synthesis alone so
# CTS can reach their CLK pins. They and the SDC (which the flow reads from a copy in its
# results folder) find the cells through ELKEEP_CELLS and Elkeep's Tcl through
# ELKEEP_FLOW_DIR.
export ELKEEP_FLOW_DIR   := $(ELKEEP_ROOT)/flow
export PRE_FLOORPLAN_TCL = $(ELKEEP_FLOW_DIR)/dont_touch.tcl
export PRE_CTS_TCL       = $(ELKEEP_FLOW_DIR)/cts_clock_pins.tcl
# The flow's CTS arguments without dummy loads: a dummy buffer's output floats, and the
# kit's LVS then finds that pin in the schematic only.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# About 2300 um2 of cells (31 flops, 16 domino gates): a core of 84 um square keeps the
# utilization near a third. The platform's power ring wants about 18 um around the core.
export DIE_AREA  = 0 0 120.96 120.96
export CORE_AREA = 18.24 18.9 102.72 102.06
export PLACE_DENSITY = 0.50

# Fill cells only: the kit's decap cells next to ours break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export TNS_END_PERCENT = 100
export OR_SEED = 42
