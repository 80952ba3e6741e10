# Elkeep: `make` sets up and builds every cell and view; `make test` runs the tests.
# Core count for parallel runs (ngspice, DRC); each run is single-threaded.
NPROC ?= $(shell nproc)
BASE_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
PY := $(VENV)/bin/python
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

CELLS := ek_dand2_r4

.PHONY: all setup gds lef lib verilog reports test clean
all: setup gds lef lib verilog reports

setup: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet pytest
	# the package runs from src/ (a .pth file, no build step)
	$(PY) -c 'import site,sys; open(site.getsitepackages()[0]+"/elkeep.pth","w").write(sys.argv[1]+"\n")' $(CURDIR)/src
	touch $@

gds: setup
	$(PY) -m elkeep.cells build --out build/gds $(CELLS)

test: setup
	$(PY) -m pytest -x tests

clean:
	rm -rf build
