# Elkeep: `make` sets up a fresh machine and builds every cell and view;
# `make test` sets up and runs the tests (what .ci/run calls).
NPROC ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export NPROC
BASE_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
PY := $(VENV)/bin/python
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1

.PHONY: all setup gds pex lef lib verilog reports block-verilog block test clean FORCE
all: setup gds pex spice lef lib verilog reports block-verilog

# What is built from what comes from the package (python -m elkeep.makerules): the cells
# (elkeep.cells.descriptions()) and the flops (elkeep.cells.flops()), each one's GDS
# prerequisites (the modules that draw it, so a change to one cell's module rebuilds that
# cell only), the corners (tech.CORNERS) and the sources of each step. build/rules.mk is
# remade, and make restarted, when a source changes; it sets CELLS FLOPS GDS PEX SCHEMATICS
# REPORTS FLOP_REPORTS FLOP_PEX CORNERS LIBS TYP_LIB CELL_SOURCES FLOP_SOURCES and
# SOURCES_<step>.
# A second `make` finds every file up to date and does nothing.
RULES := build/rules.mk
STEPS := pex=elkeep.signoff.pex lef=elkeep.views.lef lib=elkeep.characterization.liberty_update \
  verilog=elkeep.views.verilog report=elkeep.characterization.compare \
  flop_report=elkeep.characterization.compare \
  keeper=elkeep.characterization.keeper block=elkeep.flow.block \
  schematic_spice=elkeep.views.schematic_spice extracted=elkeep.views.extracted
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(RULES)
endif
$(RULES): $(VENV)/.done $(wildcard src/elkeep/*.py src/elkeep/*/*.py)
	$(PY) -m elkeep.makerules --out $@ $(STEPS)

# A venv on the machine's Python (it has klayout and numpy) with pytest; the package
# runs from src/ through a .pth file (no build step).
setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet pytest
	$(PY) -c 'import site,sys; open(site.getsitepackages()[0]+"/elkeep.pth","w").write(sys.argv[1]+"\n")' $(CURDIR)/src
	touch $@

# Progress: each cell's steps say which cell of how many (GDS: the domino cells, then the flops).
gds: $(GDS)
build/gds/%.gds:
	@echo "== gds $* ($(INDEX_$*)/$(words $(GDS)))"
	$(PY) -m elkeep.cells build --out build/gds $*

pex: $(PEX) $(FLOP_PEX)
build/pex/%.pex.spice: build/gds/%.gds $(SOURCES_pex)
	@echo "== pex $* ($(INDEX_$*)/$(words $(CELLS)))"
	$(PY) -m elkeep.signoff.pex $< $* $(filter %.cdl,$^) build/pex

lef: lef/elkeep.lef
lef/elkeep.lef: $(GDS) $(SOURCES_lef)
	$(PY) -m elkeep.views.lef --gds $(GDS) --out $@

# Every corner's Liberty: a cell whose committed figures come from these netlists, decks,
# table code, kit and simulator (its recorded provenance) is kept, the others are
# characterized, resuming jobs already run (elkeep.characterization.liberty_update).
lib: $(LIBS)
$(LIBS) &: $(GDS) $(PEX) $(SOURCES_lib)
	$(PY) -m elkeep.characterization.liberty_update --jobs $(NPROC) --out lib --build build

verilog: verilog/elkeep.v
verilog/elkeep.v: $(TYP_LIB) $(SOURCES_verilog) $(CELL_SOURCES) $(FLOP_SOURCES)
	$(PY) -m elkeep.views.verilog --lib $(TYP_LIB) --out $@

reports: $(REPORTS) $(FLOP_REPORTS) reports/keeper.md
# (a report sets our Liberty's figures beside the kit's: it reads every corner's file)
$(REPORTS): reports/%.md: build/gds/%.gds build/pex/%.pex.spice $(LIBS) $(SOURCES_report)
	@echo "== report $* ($(INDEX_$*)/$(words $(CELLS)))"
	$(PY) -m elkeep.characterization.compare report --cell $* --jobs $(NPROC) --build build --out-dir reports
# A flop's report: area, transistors (the hand schematic's and those the kit's LVS extracts
# from the GDS) and Metal2 next to the kit flops its description names (no simulation).
$(FLOP_REPORTS): reports/%.md: build/gds/%.gds $(SOURCES_flop_report)
	@echo "== report $*"
	$(PY) -m elkeep.characterization.compare flop-report --cell $* --build build --out-dir reports
reports/keeper.md: $(PEX) $(SOURCES_keeper)
	$(PY) -m elkeep.characterization.keeper report --cell all --build build --run-dir build/keeper --jobs $(NPROC) --out $@

block-verilog: examples/orfs/elkeep_block.v
examples/orfs/elkeep_block.v: $(SOURCES_block) $(CELL_SOURCES)
	$(PY) -m elkeep.flow.block verilog

block: setup gds lef lib
	$(PY) -m elkeep.flow.block run --cores $(NPROC)

# CI stages in the order the guide asks: central cells, then the routed block.
STAGES := cells block
# The cells stage runs its sign-off files (test_1*, test_2*) last: their one DRC and one LVS
# run start when the tests are collected and go on beside the tests before them.
STAGE_cells := $(sort $(wildcard tests/test_0*.py tests/test_3*.py tests/test_4*.py tests/test_5*.py)) \
  $(sort $(wildcard tests/test_1*.py tests/test_2*.py))
STAGE_block := $(sort $(wildcard tests/test_6*.py))

test: setup
	@set -e; for stage in $(STAGES); do \
	  files="$$(case $$stage in cells) echo $(STAGE_cells);; block) echo $(STAGE_block);; esac)"; \
	  start=$$(date +%s); echo "== stage $$stage: $$files"; \
	  $(PY) -m pytest -x -q --junitxml=build/test-results/$$stage.xml $$files; \
	  echo "== stage $$stage: $$(( $$(date +%s) - start )) s"; done

clean:
	rm -rf build

# Sign-off of one cell from the command line (elkeep.signoff.drc / .lvs): CELL is a cell
# of the library (built into build/drc|lvs/<cell>) or a GDS file; prints the verdict and
# each violation or mismatch, fails on one.
.PHONY: drc lvs spice
drc lvs: setup
	@test -n "$(CELL)" || { echo "usage: make $@ CELL=<cell or GDS>; cells: $(CELLS)" >&2; exit 2; }
	$(PY) -m elkeep.signoff.$@ $(CELL)

# The extracted-netlist view: build/spice/<cell>.spice, Magic's extraction with the hand
# schematic's net names (elkeep.views.extracted), and the schematic beside it (<cell>.cdl).
spice: $(CELLS:%=build/spice/%.spice)
build/spice/%.spice: build/pex/%.pex.spice schematics/%.cdl $(SOURCES_extracted)
	$(PY) -m elkeep.views.extracted --pex build/pex --out build/spice $*

# LibreLane for examples/librelane (tests/test_62_examples.py): its own venv on
# $(BASE_PYTHON) (3.11), the version elkeep.flow.librelane runs. The schematics as
# SPICE for its Netgen LVS: spice/elkeep.spice (elkeep.views.schematic_spice).
LIBRELANE_VENV := build/librelane/venv
.PHONY: schematic-spice
setup: $(LIBRELANE_VENV)/.done
$(LIBRELANE_VENV)/.done:
	$(BASE_PYTHON) -m venv $(LIBRELANE_VENV)
	$(LIBRELANE_VENV)/bin/pip install --quiet librelane==3.0.12
	touch $@
all: schematic-spice
schematic-spice: spice/elkeep.spice
spice/elkeep.spice: $(SCHEMATICS) $(SOURCES_schematic_spice) $(CELL_SOURCES)
	$(PY) -m elkeep.views.schematic_spice --out $@

# The evaluation's data state (elkeep.characterization.compare states), a measurement, not
# a test: each cell's CLK->Y rise on the reports' bench and extracted netlist, at the
# reports' corners and points, in the description's evaluation_state and in the state
# the committed Liberty names the slowest there, kept with the sums of what made it in
# reports/states.md (tests/test_36_states_record.py holds the sums and reruns a sample).
.PHONY: states
states: reports/states.md
reports: reports/states.md
reports/states.md: $(PEX) $(LIBS) $(SOURCES_report)
	$(PY) -m elkeep.characterization.compare states --jobs $(NPROC) --build build --out $@

# Characterization speed (elkeep.characterization.charbench), a benchmark, not a test:
# seconds per 7x7 delay table and per 4x4 constraint table on one core, the largest
# difference from a reference at a 10x finer time step (kept in build/bench/reference),
# PASS or MISS against the target; then the CI projection if build/test-results/*.xml exist.
.PHONY: bench
bench: setup
	$(PY) -m elkeep.characterization.charbench --jobs $(NPROC)
