# skimdacsizer flow

SPEC ?= specs/mdac_stage.yaml
PARAMS ?= design/mdac_ota.params.json
PYTHON ?= .venv/bin/python
HDL_PYTHON ?= .venv-hdl21/bin/python
CORES ?= $(shell nproc)
STAGE := build/stage/mdac_stage.inc

.PHONY: all venv netlist gds test unit clean size wiring

all: build/sizing/mdac_ota.params.json netlist gds

venv: .venv/.done .venv-hdl21/.done

.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

.venv-hdl21/.done: requirements-hdl21.txt
	python3 -m venv .venv-hdl21
	.venv-hdl21/bin/pip install -q -r requirements-hdl21.txt
	touch $@

netlist: build/netlist/mdac_ota.spice $(STAGE)

# Stage parameters of the spec for the benches
$(STAGE): .venv/.done $(SPEC) skimdacsizer/stage.py skimdacsizer/spec.py
	$(PYTHON) -m skimdacsizer.stage --spec $(SPEC) --out $@

build/netlist/mdac_ota.spice: .venv-hdl21/.done $(PARAMS) $(wildcard skimdacsizer/circuits/*.py) skimdacsizer/netlist.py
	$(HDL_PYTHON) -m skimdacsizer.netlist --params $(PARAMS) --out $@

gds: build/gds/mdac_ota.gds $(STAGE)

build/gds/mdac_ota.gds: .venv/.done $(PARAMS) $(wildcard skimdacsizer/circuits/*.py) $(wildcard skimdacsizer/layout/*.py)
	$(PYTHON) -m skimdacsizer.layout --params $(PARAMS) --out $@

unit: .venv/.done
	$(PYTHON) -m pytest -q tests

test: unit
	signoff run signoff/mdac_ota.toml

clean:
	rm -rf build spec

# Design-review runs on the schematic, each writing its report under doc/review
.PHONY: review review-offset review-switches review-headroom review-idd review-hold cmfb-long review-cost review-parasitics review-start

review: review-offset review-switches review-headroom review-idd review-hold

review-offset review-switches review-headroom review-idd review-hold: review-%: netlist
	$(PYTHON) -m skimdacsizer.review $* --params $(PARAMS) --out doc/review/$*.md

# Cost of each bench on the extracted netlist, two runs at once, and the sign-off projected on two cores
review-cost: netlist gds
	signoff run signoff/mdac_ota.toml --only pex
	$(PYTHON) -m skimdacsizer.review.cost --out doc/review/cost.md

# ac, cmfb and mdac benches with and without the schematic's start on the extracted netlist at five points, and two planted
# faults of the start, each in a copy of the project
review-start: netlist gds
	$(PYTHON) -m skimdacsizer.review.start --out doc/review/start.md

# Extracted wiring capacitance of each OTA net beside the device capacitance of the schematic at tt, 27 C, 1.8 V
review-parasitics: netlist gds
	signoff run signoff/mdac_ota.toml --only pex
	$(PYTHON) -m skimdacsizer.review.parasitics --out doc/review/parasitics.md

# Long form of the cmfb bench on the extracted netlist at tt, 27 C, 1.8 V, not run in CI
cmfb-long: netlist gds
	$(PYTHON) -m skimdacsizer.review cmfb-long --params $(PARAMS) --out doc/review/cmfb_long.md

# gm/ID tables of both devices at every corner and table temperature, written into tests/cases/gmid
.PHONY: tables
tables: .venv/.done
	$(PYTHON) -m skimdacsizer.tables.generate --out tests/cases/gmid

# Switch on-resistance tables of both devices at every corner, table temperature and supply, written into tests/cases/switch
.PHONY: switch-tables
switch-tables: .venv/.done
	$(PYTHON) -m skimdacsizer.tables.switches --out tests/cases/switch

# Interpolated table points against direct simulations of one device, off both grids
.PHONY: review-tables
review-tables: .venv/.done
	$(PYTHON) -m skimdacsizer.review.tables --out doc/review/tables.md

# Budget of the stage spec and the first cut judged against it at every point, written into doc/budget.md
.PHONY: budget
budget: netlist
	$(PYTHON) -m skimdacsizer.budget --spec $(SPEC) --params $(PARAMS) --out doc/budget.md

# Sizer: the stage spec to build/sizing/mdac_ota.params.json, of which design/mdac_ota.params.json is the committed copy
SIZER := $(wildcard skimdacsizer/sizing/*.py) $(wildcard skimdacsizer/budget/*.py) $(wildcard skimdacsizer/tables/*.py)
build/sizing/mdac_ota.params.json: .venv/.done .venv-hdl21/.done $(SPEC) design/mdac_ota.first_cut.json design/mdac_ota.wiring.json benches/levels.sp $(STAGE) $(SIZER)
	$(PYTHON) -m skimdacsizer.sizing --spec $(SPEC) -j $(CORES)

# The sizer's predictions beside the ac, loopgain and cmfb benches on the sized schematic and extracted netlist, in doc/sizing.md
size: build/sizing/mdac_ota.params.json
	$(PYTHON) -m skimdacsizer.sizing.report -j $(CORES)

# Wiring capacitance of the sized nets from the extracted netlist of the committed sizes, for the next sizing
wiring: netlist gds
	signoff run signoff/mdac_ota.toml --only pex
	$(PYTHON) -m skimdacsizer.sizing.wiring
