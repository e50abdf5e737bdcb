export PDK := ihp-sg13g2
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff/first_integrator.toml

.PHONY: all views gds netlists test unit signoff pending venv clean

# VIEWS
# The generators take about a second, so every call rebuilds rather than trusting copied timestamps
all: views

views: gds
	$(PYTHON) -m orchardcells.schematic.bias build/netlist

gds: | $(PYTHON)
	$(PYTHON) -m orchardcells.blocks.bias build/gds/bias.gds

# Rewrite the committed netlists from the generators, after a sizing change and in fault copies
netlists: | $(PYTHON)
	$(PYTHON) -m orchardcells.schematic.bias netlist

# TESTS
unit: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run $(SIGNOFF)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

# ENVIRONMENT
$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt

venv: | $(PYTHON)

clean:
	rm -rf build
