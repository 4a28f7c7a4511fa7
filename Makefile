# Every target runs in the project's own virtual environment, the same one that .ci/run uses,
# because the machine's python3 may refuse pip installs outside a venv.
VENV ?= build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup test demo tables signoff plots crossings clean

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

signoff: setup
	signoff run signoff/iguana_biquad.toml

clean:
	rm -rf build

# PLOTS
# doc/plots/response.png, AC responses of the schematic at tt; needs matplotlib
plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots/response.py

# CROSSINGS
# doc/crossings.md, supply ramp and f0 ends at the crossing corners, outside CI
crossings: setup
	$(PYTHON) benches/crossings.py
