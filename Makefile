CELLS := LSUP_X1 LSBIAS_X1 LSDN_X1 GRINV_X4
GR_CELLS := GRINV_X4
CONFIG := signoff/ucross.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON312 := PYENV_VERSION=3.12.1 python3.12

.PHONY: all venv cells lef extract lib verilog views test pytest rings signoff clean

all: cells lef extract lib verilog

$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	$(PYTHON312) -m venv $(VENV)
	$(VENV)/bin/pip install -q uv
	$(VENV)/bin/uv pip install -q -p $(PYTHON) -r requirements.txt
	$(VENV)/bin/uv pip install -q -p $(PYTHON) --no-deps ihp-gdsfactory==2.0.1
	touch $@

venv: $(VENV)/.done

cells: venv
	$(PYTHON) layout/build.py --out build/gds $(CELLS)
	for cell in $(CELLS); do $(PYTHON) layout/template_check.py build/gds/$$cell.gds $$cell || exit 1; done

lef: cells
	$(PYTHON) layout/lef.py --gds build/gds --out build/lef $(CELLS)

extract: cells
	signoff extract $(CONFIG) $(CELLS)

# liberty of the extracted netlists at the typical and slow corners
lib: extract
	$(PYTHON) char/characterise.py $(CELLS) --out build/lib

# the models are made from the committed typical liberty, so that a rebuilt one can differ within
# its tolerance while the models stay equal
TYPICAL_LIB := lib/ucross_typ_1p20V_3p30V_25C.lib
MODELS := $(PYTHON) char/verilog.py $(TYPICAL_LIB) --source $(TYPICAL_LIB) --out
verilog: venv
	$(MODELS) build/verilog

# copy the rebuilt views over the committed ones
views: lef lib
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	$(MODELS) verilog

pytest: venv
	$(PYTHON) -m pytest -q tests

# the project's guard-ring deck on every GR cell
rings:
	for cell in $(GR_CELLS); do klayout -b -r layout/guard_ring.drc -rd gds=build/gds/$$cell.gds -rd cell=$$cell || exit 1; done

signoff:
	signoff run $(CONFIG)

test: pytest rings signoff

# pvt sweep of one cell's stress bench
# A run of chosen POINTS or with other SPICE_OPTIONS writes its table to build/pvt/CELL, so that the one in
# studies/pvt/CELL is always of a full sweep with the bench's own options.
CELL ?= LSUP_X1
POINTS ?=
JOBS ?= $(shell nproc)
SPICE_OPTIONS ?=
PVT_FOLDER = $(shell echo '$(CELL)' | tr '[:upper:]' '[:lower:]')
PVT_CONFIG = $(if $(strip $(SPICE_OPTIONS)),build/pvt/$(PVT_FOLDER)_options.toml,studies/pvt/$(PVT_FOLDER)/pvt.toml)
PVT_RESULTS = build/pvt/$(PVT_FOLDER)
PVT_TABLE = $(if $(strip $(POINTS)$(SPICE_OPTIONS)),$(PVT_RESULTS),studies/pvt/$(PVT_FOLDER))

.PHONY: pvt
pvt: cells
ifeq ($(strip $(SPICE_OPTIONS)),)
	$(PYTHON) studies/pvt/corners.py --cell $(CELL) --check
else
	$(PYTHON) studies/pvt/corners.py --cell $(CELL) --spice-options '$(strip $(SPICE_OPTIONS))' --out $(PVT_CONFIG)
endif
	$(PYTHON) studies/pvt/sweep.py --cell $(CELL) --config $(PVT_CONFIG) --jobs $(JOBS) --out $(PVT_RESULTS) $(POINTS)
	$(PYTHON) studies/pvt/summary.py --cell $(CELL) --config $(PVT_CONFIG) --results $(PVT_RESULTS) --out $(PVT_TABLE)

clean:
	rm -rf build
