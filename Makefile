PYTHON ?= python3
SPEC ?= specs/sg13g2_0v7.toml
JOBS ?= $(shell nproc)
BUILD := build
LIMITS := signoff/harvester.limits.toml

.PHONY: all tables size layout switch control views test check signoff characterise clean

all: size layout

tables: $(BUILD)/gmid/stamp

$(BUILD)/gmid/stamp: kauri_gate/gmid.py kauri_gate/kit.py $(LIMITS)
	$(PYTHON) -m kauri_gate.gmid build --limits $(LIMITS) --out $(BUILD)/gmid --jobs $(JOBS)
	touch $@

size: tables
	$(PYTHON) -m kauri_gate $(SPEC) --jobs $(JOBS)

layout: size
	$(PYTHON) -m kauri_gate.layout switch --record $(BUILD)/sizing.json --out $(BUILD)/gds
	$(PYTHON) -m kauri_gate.layout replica --record $(BUILD)/sizing.json --out $(BUILD)/gds
	$(PYTHON) -m kauri_gate.layout rectifier --record $(BUILD)/sizing.json --out $(BUILD)/gds

# rebuilds the switch alone from the existing tables, as a fault build does
switch:
	$(PYTHON) -m kauri_gate $(SPEC) --cells switch --no-simulation
	$(PYTHON) -m kauri_gate.layout switch --record $(BUILD)/sizing.json --out $(BUILD)/gds

# rebuilds the control netlist alone from the existing tables and record, and puts it in views/
# because sign-off simulates the committed schematic of a cell without layout, as its fault builds do
control:
	$(PYTHON) -m kauri_gate $(SPEC) --cells control --no-simulation
	cp $(BUILD)/views/control.spice views/control.spice

views: size
	cp $(BUILD)/views/*.spice views/

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/harvester.toml

check: test signoff

characterise:
	@echo "make characterise: the full-symbol and Monte Carlo characterisation is not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf $(BUILD)
