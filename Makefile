# Every target runs in the project's own virtual environment, the same one that .ci/run uses,
# because the machine's python3 may refuse pip installs outside a venv.
VENV ?= build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup test demo tables signoff layout model plots crossings records clean

setup: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV) || (apt-get update -qq && apt-get install -y -qq python3-venv && python3 -m venv --clear $(VENV))
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest gdstk klayout shapely psutil
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

demo: setup
	$(PYTHON) benches/demo.py

tables: setup
	$(PYTHON) sizing/extract.py

signoff: setup layout model
	signoff run signoff/iguana_biquad.toml

# LAYOUT
# build/gds/gm_cell.gds and build/gds/gm_cmfb.gds and their extracted netlists, which both
# sign-off configurations read. Magic's netlist leaves out the n-well junctions and writes every
# npn13G2 with self-heating on, so layout/extraction.py adds both before any bench reads it.
# signoff extract runs with the own netlist unset, because with it set the tool writes that
# netlist back in place of Magic's and a second make would add the junctions twice.
layout: setup
	$(PYTHON) layout/gm_cell.py
	$(PYTHON) layout/gm_cmfb.py
	signoff extract -D extracted= signoff/gm_core.toml gm_cell gm_cmfb
	$(PYTHON) layout/extraction.py gm_cell gm_cmfb

# MODEL
# build/model/*.osdi, one a Verilog-A block, which the model bench loads with pre_osdi
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

clean:
	rm -rf build

# PLOTS
# doc/plots/response.png, AC responses of the schematic at tt, and a picture of each drawn cell
# from its GDS; needs matplotlib
plots: setup layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots/response.py
	$(PYTHON) doc/plots/layout.py

# RECORDS
# doc/records: f0 against x at every corner, the Q map and HD3 against level at tt, from the
# block benches of each corner and the Verilog-A model; needs matplotlib
records: setup layout model
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) benches/records.py

# CROSSINGS
# doc/crossings.md, supply ramp and f0 ends at the crossing corners, outside CI
crossings: setup
	$(PYTHON) benches/crossings.py
