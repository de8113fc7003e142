VENV := .venv
# absolute and exported, so that the fault builds that signoff runs in a copy use this environment
PYTHON ?= $(CURDIR)/$(VENV)/bin/python
export PYTHON
# the kit of this project, also for signoff and the tools it calls
export PDK := ihp-sg13g2
PACKAGES := numpy scipy jinja2 spicelib klayout laygo2 pyyaml pytest
SPEC ?= specs/sg13g2_0v7.toml
JOBS ?= $(shell nproc)
BUILD := build
LIMITS := signoff/harvester.limits.toml

.PHONY: all venv tables size layout switch control views test check signoff characterise clean

all: size layout

# the virtual environment, built from the system python3 when PYTHON is its interpreter and the
# stamp is missing, so a fresh clone needs only python3 and the EDA tools
venv: $(if $(filter $(CURDIR)/$(VENV)/bin/python,$(PYTHON)),$(VENV)/stamp)

$(VENV)/stamp:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-cache-dir $(PACKAGES)
	touch $@

tables: $(BUILD)/gmid/stamp

$(BUILD)/gmid/stamp: kauri_gate/gmid.py kauri_gate/kit.py $(LIMITS) | venv
	$(PYTHON) -m kauri_gate.gmid build --limits $(LIMITS) --out $(BUILD)/gmid --jobs $(JOBS)
	touch $@

size: tables
	$(PYTHON) -m kauri_gate $(SPEC) --jobs $(JOBS)

layout: size
	$(PYTHON) -m kauri_gate.layout switch --record $(BUILD)/sizing.json --out $(BUILD)/gds
	$(PYTHON) -m kauri_gate.layout replica --record $(BUILD)/sizing.json --out $(BUILD)/gds
	$(PYTHON) -m kauri_gate.layout rectifier --record $(BUILD)/sizing.json --out $(BUILD)/gds

# rebuilds the switch alone from the existing tables, as a fault build does
switch: venv
	$(PYTHON) -m kauri_gate $(SPEC) --cells switch --no-simulation
	$(PYTHON) -m kauri_gate.layout switch --record $(BUILD)/sizing.json --out $(BUILD)/gds

# rebuilds the control netlist and the legs' designed offsets alone from the existing tables and
# record, and puts them in views/
# because sign-off simulates the committed schematic of a cell without layout, as its fault builds do
control: venv
	$(PYTHON) -m kauri_gate $(SPEC) --cells control --no-simulation
	cp $(BUILD)/views/control.spice views/control.spice
	cp $(BUILD)/views/legs.spice views/legs.spice

views: size
	cp $(BUILD)/views/*.spice views/

test: venv
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/harvester.toml

check: test signoff

characterise:
	@echo "make characterise: the full-symbol and Monte Carlo characterisation is not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf $(BUILD)
