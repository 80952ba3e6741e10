# Elkeep example for OpenROAD-flow-scripts: three domino gates between kit flops
# (elkeep_example.v), routed on ihp-sg13g2. Copy this folder, build Elkeep's views once
# (`make` in the Elkeep checkout), then
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/config.mk ELKEEP_ROOT=/path/to/elkeep
# (ELKEEP_ROOT defaults to the checkout this folder sits in, two levels up).
export DESIGN_NAME     = elkeep_example
export DESIGN_NICKNAME = elkeep_example
export PLATFORM        = ihp-sg13g2

EXAMPLE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ELKEEP_ROOT ?= $(abspath $(EXAMPLE_DIR)/../..)

# Our cells' views: the abstracts (antenna data per pin; CoreSite is the kit's), the
# layouts and one Liberty per corner.
ELKEEP_LEF      ?= $(ELKEEP_ROOT)/lef/elkeep.lef
# Our cells by name, read from the LEF: the hooks and the SDC find them here.
export ELKEEP_CELLS := $(shell sed -n 's/^MACRO //p' $(ELKEEP_LEF))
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
export CORNERS = typ slow fast
# Domino cells are instantiated, never mapped or swapped in by synthesis or repair (their
# Liberty says dont_use too; the platform adds its own list).
export DONT_USE_CELLS = $(ELKEEP_CELLS)

export VERILOG_FILES = $(EXAMPLE_DIR)/elkeep_example.v
export SDC_FILE      = $(EXAMPLE_DIR)/constraint.sdc

# Elkeep's flow hooks: our gates and their input nets dont_touch from floorplan on (no
# resizing, no buffering that rewires a gate), lifted for clock_tree_synthesis alone so
# CTS can reach their CLK pins. They and the SDC find the cells through ELKEEP_CELLS.
export ELKEEP_FLOW_DIR   := $(ELKEEP_ROOT)/flow
export PRE_FLOORPLAN_TCL = $(ELKEEP_FLOW_DIR)/dont_touch.tcl
export PRE_CTS_TCL       = $(ELKEEP_FLOW_DIR)/cts_clock_pins.tcl
# The flow's CTS arguments without dummy loads: a dummy buffer's output floats, and the
# kit's LVS then finds that pin in the schematic only.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# About 660 um2 of cells; the platform's power grid wants a core of about 55 um or more
# and about 18 um around it.
export DIE_AREA  = 0 0 96 98.28
export CORE_AREA = 18.24 18.9 77.76 79.38
export PLACE_DENSITY = 0.50

# Fill cells only: the kit's decap cells next to ours break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 42
