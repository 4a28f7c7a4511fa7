PYTHON ?= python3

.PHONY: setup test demo tables signoff plots crossings clean

setup:
	$(PYTHON) -m pip install --quiet numpy scipy pytest

test: setup
	$(PYTHON) -m pytest -q tests

demo: setup
	$(PYTHON) benches/demo.py

tables:
	$(PYTHON) sizing/extract.py

signoff:
	signoff run signoff/iguana_biquad.toml

clean:
	rm -rf build

# PLOTS
# doc/plots/response.png, AC responses of the schematic at tt; needs matplotlib
plots: setup
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots/response.py

# CROSSINGS
# doc/crossings.md, supply ramp and f0 ends at the crossing corners, outside CI
crossings: setup
	$(PYTHON) benches/crossings.py
