BASE_PYTHON ?= python3
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup gmid chain test rules crossings signoff clean layout layout-plot plots model records records-iip2 lef

# The distribution's Python refuses a system-wide pip install, so the packages go into a
# virtual environment that the benches' scripts run in too.
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

gmid: setup build/gmid/nmos_tt.csv

build/gmid/nmos_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py tables --out build/gmid

# Kit PCells come from KLayout's Python, one at a time; the core and the LO balun are then drawn
# with gdstk
layout: setup
	$(PYTHON_EXE) layout/pcells.py
	$(PYTHON) layout/core.py
	$(PYTHON) layout/lo_balun.py

# The Verilog-A model of the chain, compiled for ngspice
model: build/model/nemix.osdi

build/model/nemix.osdi: model/nemix.va
	mkdir -p build/model
	openvaf model/nemix.va -o $@

# LEF ABSTRACTS
# Each drawn block names its inputs and outputs. Every other port is a rail, bidirectional.
LEF_CELLS := nemix_core lo_balun
LEF_POWER := vdd vdd_sw vdd_if
LEF_GROUND := vss
INPUTS.nemix_core := rf lo_p lo_n ib_rfb ib_mix ib_bleed ib_gate vdd_sw vdd_if
OUTPUTS.nemix_core := if_p if_n
INPUTS.lo_balun := in ibias vdd_sw
OUTPUTS.lo_balun := outp outn

lef: $(LEF_CELLS:%=build/lef/%.lef)

# Magic turns to its standard input for commands when a script stops on an error, so it
# gets /dev/null there.
$(LEF_CELLS:%=build/lef/%.lef): build/lef/%.lef: build/gds/%.gds tools/lef.tcl Makefile
	mkdir -p build/lef
	rm -f $@
	CELL=$* GDS=$< LEF=$@ INPUTS="$(INPUTS.$*)" OUTPUTS="$(OUTPUTS.$*)" POWER="$(LEF_POWER)" GROUND="$(LEF_GROUND)" \
		magic -dnull -noconsole -rcfile $(MAGICRC) tools/lef.tcl </dev/null >build/lef/$*.log 2>&1 \
		|| { tail -n 5 build/lef/$*.log >&2; exit 1; }
	grep -q '^MACRO $*$$' $@ 2>/dev/null || { rm -f $@; echo "lef: Magic wrote no MACRO $* into $@" >&2; exit 1; }

layout-plot: layout
	$(PYTHON) tools/plot_layout.py

# Datasheet curves from the run folders of the last signoff run
plots: setup
	$(PYTHON) tools/plots.py

# Whole chain transient at the typical corner
chain: setup layout model
	$(SIGNOFF) sim signoff/nemix.toml chain --corner tt

test: setup
	$(PYTHON) -m pytest -q tests

# Latch-up and wide-line spacing on the drawn cells
rules: setup
	$(PYTHON) tools/rules.py build/gds/nemix_core.gds
	$(PYTHON) tools/rules.py build/gds/lo_balun.gds

# Records too long for CI, on the model with the last signoff run's parameters, into doc/records/
records: setup model
	$(PYTHON) tools/records.py

# The model's IIP2 over 200 mismatch samples at tt, each sample's second-order term from its own
# transistor run of the core (about 11 CPU-hours, 90 minutes on 8 cores), into doc/records/
records-iip2: setup layout model
	$(SIGNOFF) sim signoff/nemix.toml model_iip2 --corner tt --samples 200 --out build/signoff/records_iip2
	$(PYTHON) tools/records.py --iip2-runs build/signoff/records_iip2/spec/model_iip2

# Each block's shortest bench at the crossings, outside CI, into doc/crossings.rst
crossings: setup layout model
	$(PYTHON) tools/crossings.py --jobs 8

signoff:
	@for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
