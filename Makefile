export PDK := ihp-sg13g2
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff/first_integrator.toml

.PHONY: all views gds netlists model model-doc wiring test unit check-rings signoff pending mc venv clean

# VIEWS
# The generators take about a second, so every call rebuilds rather than trusting copied timestamps
all: views

views: gds model
	$(PYTHON) -m orchardcells.schematic.bias build/netlist
	$(PYTHON) -m orchardcells.schematic.ota build/netlist
	$(PYTHON) -m orchardcells.schematic.switches build/netlist
	$(PYTHON) -m orchardcells.schematic.cap_array build/netlist
	$(PYTHON) -m orchardcells.schematic.network build/netlist
	$(PYTHON) -m benches.settling_schedule build/benches/settling_stimulus.spice

gds: | $(PYTHON)
	$(PYTHON) -m orchardcells.blocks.bias build/gds/bias.gds
	$(PYTHON) -m orchardcells.blocks.ota build/gds/ota.gds
	$(PYTHON) -m orchardcells.blocks.switches build/gds
	$(PYTHON) -m orchardcells.blocks.cap_array build/gds/cap_array.gds

# Rewrite the committed netlists from the generators, after a sizing change and in fault copies
netlists: | $(PYTHON)
	$(PYTHON) -m orchardcells.schematic.bias netlist
	$(PYTHON) -m orchardcells.schematic.ota netlist
	$(PYTHON) -m orchardcells.schematic.switches netlist
	$(PYTHON) -m orchardcells.schematic.cap_array netlist
	$(PYTHON) -m orchardcells.schematic.network netlist
	$(PYTHON) -m benches.settling_schedule benches/settling_stimulus.spice

# MODULATOR MODEL
# The search of the paper's case takes most of the minute this costs
model: | $(PYTHON)
	$(PYTHON) -m orchardcells.model.report build/model/model.md build/model/modulator.toml

# Rewrite doc/model.md and the sizing table it chooses, after a change of the model
model-doc: | $(PYTHON)
	$(PYTHON) -m orchardcells.model.report doc/model.md orchardcells/sizing/modulator.toml

# WIRING OF THE CAP ARRAY
# Parasitic capacitance of each net of the extracted cap_array, and the difference of each P and N pair
wiring: gds
	signoff extract $(SIGNOFF) cap_array
	$(PYTHON) -m orchardcells.views.wiring build/extracted/cap_array.spice

# MISMATCH
# 300 samples a corner of the psrr bench, outside CI. MC_CORES sets how many runs go at once.
MC_CORES ?= 6
mc: views
	signoff sim $(SIGNOFF) psrr --corner tt,slow,fast --samples 300 --out build/mc -j $(MC_CORES) > build/mc.txt
	cat build/mc.txt
	$(PYTHON) -m orchardcells.views.spread build/mc/spec/values.csv psrr --samples 300 --worst least > build/mc.md
	cat build/mc.md

# TESTS
unit: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

check-rings: gds
	$(PYTHON) -m orchardcells.rules.rings build/gds/bias.gds build/gds/ota.gds \
		build/gds/switch_tg.gds build/gds/switch_refp.gds build/gds/switch_refn.gds

signoff: views
	signoff run $(SIGNOFF)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit check-rings signoff pending

# ENVIRONMENT
$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt

venv: | $(PYTHON)

clean:
	rm -rf build
