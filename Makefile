# AGC macro

SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Python environment of the project, made from requirements.txt
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all env netlists gmid loop main plots shares crossings nodesets model-sweeps model-compare layout layout-png kitrules test pytest signoff pending clean

all: gmid netlists

env: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# netlists typed out by scripts, built again for the committed copies to be compared
netlists: build/cells/agc_core.spice

build/cells/agc_core.spice: cells/agc_core_netlist.py | env
	mkdir -p build/cells
	$(PYTHON) cells/agc_core_netlist.py $@

# gm/ID tables from ngspice sweeps
gmid: build/gmid/tables.txt

build/gmid/tables.txt: scripts/gmid.py | env
	$(PYTHON) scripts/gmid.py --out build/gmid

# loop equations: 20 dB step and enable
loop: env
	$(PYTHON) -m agc.loop

# whole loop at tt: settled amplitude and the 20 dB step, plots under build/main
main: gmid netlists layout
	$(SIGNOFF) sim signoff/agc.toml amplitude step law --corner tt --samples 0 --out build/main
	$(PYTHON) scripts/plots.py law --run build/main --out build/main/law_tt.png
	$(PYTHON) scripts/plots.py step --run build/main --out build/main/step_tt.png

# the committed datasheet plots, from a run of their own at every corner
# (make plots PLOTRUN=build/signoff/agc takes them from a signoff run instead)
PLOTRUN ?= build/plots
plots: gmid netlists layout
	if [ "$(PLOTRUN)" = build/plots ]; then $(SIGNOFF) sim signoff/agc.toml law bandwidth step enable amplitude --samples 0 --out build/plots; fi
	$(PYTHON) scripts/plots.py law --run $(PLOTRUN) --out doc/law.png
	$(PYTHON) scripts/plots.py bandwidth --run $(PLOTRUN) --out doc/bandwidth.png
	$(PYTHON) scripts/plots.py step --run $(PLOTRUN) --out doc/step_tt.png
	$(PYTHON) scripts/plots.py enable --run $(PLOTRUN) --out doc/enable_tt.png
	$(PYTHON) scripts/plots.py amplitude --run $(PLOTRUN) --out doc/amplitude.png

# starting guess of the AC benches' operating points, from converged ones at tt and at ss_cold
nodesets: gmid netlists layout
	$(PYTHON) scripts/nodesets.py

# law error with mismatch on one device group at a time, outside CI
shares: env
	$(PYTHON) scripts/mismatch_shares.py

# block benches at the crossings of the specification's ranges, outside CI
crossings: gmid netlists layout
	$(PYTHON) scripts/crossings.py

# Verilog-A model fitted at each corner, then its long sweeps, outside CI
model-sweeps: gmid netlists layout
	$(PYTHON) scripts/model_sweeps.py --out doc/model

# the model's loop against the transistor benches at tt, outside CI
model-compare: gmid netlists layout
	$(PYTHON) scripts/model_compare.py --out doc/model/compare_tt.csv

# gain core layout from its netlist and the kit's PCells, with a picture for doc/
layout: build/gds/agc_core.gds

build/gds/agc_core.gds: layout/*.py cells/agc_core.spice cells/agc_mult.spice cells/agc_sqcell.spice | env
	$(PYTHON) -m layout.draw --out $@

# latch-up tie distance and wide-line spacing, measured on the drawn core
kitrules: build/gds/agc_core.gds
	$(PYTHON) -m layout.kit_rules build/gds/agc_core.gds

layout-png: build/gds/agc_core.gds
	$(PYTHON) layout/png.py $< --out doc/core_layout.png

pytest: env
	$(PYTHON) -m pytest -q tests

signoff: gmid netlists layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest kitrules signoff pending

clean:
	rm -rf build
