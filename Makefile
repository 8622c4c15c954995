# AGC macro

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists gmid loop main test pytest signoff pending plots clean

all: gmid netlists

# netlists typed out by scripts, built again for the committed copies to be compared
netlists: build/cells/agc_core.spice

build/cells/agc_core.spice: cells/agc_core_netlist.py
	mkdir -p build/cells
	$(PYTHON) cells/agc_core_netlist.py $@

# gm/ID tables from ngspice sweeps
gmid: build/gmid/tables.txt

build/gmid/tables.txt: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid

# loop equations: 20 dB step and enable
loop:
	$(PYTHON) -m agc.loop

# whole loop at tt: settled amplitude and the 20 dB step, with the settling plot
main: gmid
	$(SIGNOFF) sim signoff/agc.toml amplitude step law --corner tt --samples 0 --out build/main
	$(PYTHON) scripts/plots.py law --run build/main --out doc/law_tt.png
	$(PYTHON) scripts/plots.py step --run build/main --out doc/step_tt.png

# gain core layout from its netlist and the kit's PCells, with a picture for doc/
.PHONY: layout layout-png
layout: build/gds/agc_core.gds

build/gds/agc_core.gds: layout/*.py cells/agc_core.spice cells/agc_mult.spice cells/agc_sqcell.spice
	$(PYTHON) -m layout.draw --out $@

layout-png: build/gds/agc_core.gds
	$(PYTHON) layout/png.py $< --out doc/core_layout.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gmid netlists
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
