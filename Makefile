# skimdacsizer flow

SPEC ?= specs/mdac_stage.yaml
PARAMS ?= design/mdac_ota.params.json
PYTHON ?= .venv/bin/python
HDL_PYTHON ?= .venv-hdl21/bin/python

.PHONY: all venv netlist gds test unit clean

all: netlist gds

venv: .venv/.done .venv-hdl21/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

.venv-hdl21/.done: requirements-hdl21.txt
	python3 -m venv .venv-hdl21
	.venv-hdl21/bin/pip install -q -r requirements-hdl21.txt
	touch $@

netlist: build/netlist/mdac_ota.spice

build/netlist/mdac_ota.spice: .venv-hdl21/.done $(PARAMS) $(wildcard skimdacsizer/circuits/*.py) skimdacsizer/netlist.py
	$(HDL_PYTHON) -m skimdacsizer.netlist --params $(PARAMS) --out $@

gds: build/gds/mdac_ota.gds

build/gds/mdac_ota.gds: .venv/.done $(PARAMS) $(wildcard skimdacsizer/circuits/*.py) $(wildcard skimdacsizer/layout/*.py)
	$(PYTHON) -m skimdacsizer.layout --params $(PARAMS) --out $@

unit: .venv/.done
	$(PYTHON) -m pytest -q tests

test: unit
	signoff run signoff/mdac_ota.toml

clean:
	rm -rf build spec

# Design-review runs on the schematic, each writing its report under doc/review
.PHONY: review review-offset review-switches review-headroom review-idd review-hold cmfb-long

review: review-offset review-switches review-headroom review-idd review-hold

review-offset review-switches review-headroom review-idd review-hold: review-%: netlist
	$(PYTHON) -m skimdacsizer.review $* --params $(PARAMS) --out doc/review/$*.md

# Long form of the cmfb bench on the extracted netlist at tt, 27 C, 1.8 V, not run in CI
cmfb-long: netlist gds
	$(PYTHON) -m skimdacsizer.review cmfb-long --params $(PARAMS) --out doc/review/cmfb_long.md
