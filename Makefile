PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup gmid chain test rules signoff clean layout layout-plot

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

gmid: setup build/gmid/nmos_tt.csv

build/gmid/nmos_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py tables --out build/gmid

# Kit PCells come from KLayout's Python, one at a time; the core is then drawn with gdstk
layout: setup
	$(PYTHON_EXE) layout/pcells.py
	$(PYTHON) layout/core.py

layout-plot: layout
	$(PYTHON) tools/plot_layout.py

# Whole chain transient at the typical corner
chain: setup
	$(SIGNOFF) sim signoff/nemix.toml chain --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

# Latch-up and wide-line spacing on the drawn core
rules: setup
	$(PYTHON) tools/rules.py build/gds/nemix_core.gds

signoff:
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
