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

# Every cell of the library, from the cell descriptions (elkeep.cells); evaluated in
# recipes only, after set-up has made the venv.
CELLS = $(shell $(PY) -m elkeep.cells list)
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all setup gds pex lef lib verilog reports block-verilog block test clean FORCE
all: setup gds pex lef lib verilog reports block-verilog

# A venv on the machine's Python (it has klayout and numpy) with pytest; the package
# runs from src/ through a .pth file (no build step).
setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet pytest
	$(PY) -c 'import site,sys; open(site.getsitepackages()[0]+"/elkeep.pth","w").write(sys.argv[1]+"\n")' $(CURDIR)/src
	touch $@

gds: setup
	$(PY) -m elkeep.cells build --out build/gds

pex: gds
	for cell in $(CELLS); do \
	  $(PY) -m elkeep.signoff.pex build/gds/$$cell.gds $$cell schematics/$$cell.cdl build/pex || exit 1; done

lef: gds
	$(PY) -m elkeep.views.lef --gds $(GDS) --out lef/elkeep.lef

lib: gds
	$(PY) -m elkeep.characterization.liberty_char --jobs $(NPROC) --out lib

verilog: setup
	$(PY) -m elkeep.views.verilog --lib lib/elkeep_typ_1p20V_25C.lib --out verilog/elkeep.v

reports: pex
	$(PY) -m elkeep.characterization.keeper report --cell all --run-dir build/keeper --out reports/keeper.md
	$(PY) -m elkeep.characterization.compare report --jobs $(NPROC) --out-dir reports

block-verilog: setup
	$(PY) -m elkeep.flow.block verilog

block: setup gds lef lib
	$(PY) -m elkeep.flow.block run --cores $(NPROC)

# CI stages in the order the guide asks: central cells, then the routed block.
STAGES := cells block
STAGE_cells := $(sort $(wildcard tests/test_0*.py tests/test_1*.py tests/test_2*.py tests/test_3*.py tests/test_4*.py tests/test_5*.py))
STAGE_block := $(sort $(wildcard tests/test_6*.py))

test: setup
	@set -e; for stage in $(STAGES); do \
	  files="$$(case $$stage in cells) echo $(STAGE_cells);; block) echo $(STAGE_block);; esac)"; \
	  start=$$(date +%s); echo "== stage $$stage: $$files"; \
	  $(PY) -m pytest -x -q $$files; \
	  echo "== stage $$stage: $$(( $$(date +%s) - start )) s"; done

clean:
	rm -rf build
