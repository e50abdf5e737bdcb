export PDK := ihp-sg13g2
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff/first_integrator.toml
SIZING := $(wildcard orchardcells/sizing/*.toml)
SOURCES := $(shell find orchardcells -name '*.py')

.PHONY: all netlists gds test unit signoff pending venv clean

all: build/netlist/bias.spice build/gds/bias.gds

# VIEWS
build/netlist/bias.spice: $(SOURCES) $(SIZING) | $(VENV)
	$(PYTHON) -m orchardcells.schematic.bias build/netlist

build/gds/bias.gds: $(SOURCES) $(SIZING) | $(VENV)
	$(PYTHON) -m orchardcells.blocks.bias $@

gds: build/gds/bias.gds

# Rewrite the committed netlists from the generators, for a sizing change and for faults
netlists: | $(VENV)
	$(PYTHON) -m orchardcells.schematic.bias netlist

# TESTS
unit: | $(VENV)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(SIGNOFF)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

# ENVIRONMENT
$(VENV): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $(VENV)

venv: $(VENV)

clean:
	rm -rf build
