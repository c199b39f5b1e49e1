# whitefloor-sizer build

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CELLS := icfia_gm finger_mirror
SIGNOFF_CONFIG := signoff/icfia.toml
GM_CORNERS := tt ss_hot ff_cold sf fs

NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := build/benches/icfia_gm_ports.sp build/benches/icfia_gm_cell.sp
LAYOUTS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

TABLES := build/tables/index.json
DESIGN := build/icfia/design.json
KIT_MODELS := $(wildcard $(PDK_ROOT)/sky130A/libs.tech/combined/*.spice $(PDK_ROOT)/sky130A/libs.tech/combined/continuous/*.spice)

.PHONY: all setup tables benchmark mismatch size netlist benches layout extract gm pairs prediction agreement offset-monte-carlo signoff test clean

all: tables signoff

# Python environment
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# gm/ID tables, one ngspice run per corner
tables: $(TABLES)

$(TABLES): benches/gmid_tables.spice.j2 whitefloor/tables/build.py whitefloor/tables/grid.py whitefloor/spice.py whitefloor/devices.py whitefloor/corners.py signoff/icfia.limits.toml $(KIT_MODELS) $(VENV)/.installed
	$(PYTHON) -m whitefloor.tables.build --out build/tables

# Build time of one corner's tables against one model load per device
benchmark: $(VENV)/.installed
	$(PYTHON) -m whitefloor.tables.benchmark --corner tt --out build/benchmark

# Mismatch constants, committed in data/ because a rebuild takes about 50 CPU minutes
mismatch: $(VENV)/.installed
	$(PYTHON) -m whitefloor.mismatch.build --out data/mismatch.toml

# Sizing of icfia_gm from the tables
size: $(DESIGN)

$(DESIGN): design/icfia_gm.yaml design/icfia_amplifier.yaml benches/divider_unit.spice.j2 data/mismatch.toml $(wildcard whitefloor/icfia/*.py) whitefloor/equations.py whitefloor/hand.py whitefloor/model_cards.py whitefloor/tables/lookup.py signoff/icfia.toml signoff/icfia.limits.toml $(TABLES)
	$(PYTHON) -m whitefloor.icfia.size design/icfia_gm.yaml --out $@

# Schematic netlists
netlist: $(NETLISTS)

build/netlist/icfia_gm.spice: $(DESIGN) whitefloor/templates/icfia_gm.spice.j2 whitefloor/netlist.py whitefloor/templating.py whitefloor/design.py whitefloor/devices.py $(VENV)/.installed
	$(PYTHON) -m whitefloor.netlist $(DESIGN) $@ --cell icfia_gm

build/netlist/%.spice: design/%.yaml whitefloor/templates/%.spice.j2 whitefloor/netlist.py whitefloor/templating.py whitefloor/design.py whitefloor/devices.py $(VENV)/.installed
	$(PYTHON) -m whitefloor.netlist $< $@

# Sign-off testbenches
benches: $(BENCHES)

build/benches/icfia_gm_%.sp: benches/icfia_gm_%.sp.j2 $(DESIGN) whitefloor/bench.py whitefloor/templating.py whitefloor/design.py $(VENV)/.installed
	$(PYTHON) -m whitefloor.bench $< $(DESIGN) $@ --cell icfia_gm

# Layouts
layout: $(LAYOUTS)

build/gds/icfia_gm.gds: $(DESIGN) $(wildcard whitefloor/layout/*.py) whitefloor/design.py whitefloor/devices.py $(VENV)/.installed
	$(PYTHON) -m whitefloor.layout.icfia_gm $(DESIGN) $@

build/gds/%.gds: design/%.yaml $(wildcard whitefloor/layout/*.py) whitefloor/design.py whitefloor/devices.py $(VENV)/.installed
	$(PYTHON) -m whitefloor.layout.$* $< $@

# Extracted netlists for cell tests
extract: $(EXTRACTED)

build/extracted/%.spice: build/netlist/%.spice build/gds/%.gds
	signoff extract $(SIGNOFF_CONFIG) $*

# Transconductance of icfia_gm
gm: build/extracted/icfia_gm.spice
	$(PYTHON) -m whitefloor.characterise.gm --netlist $< --design $(DESIGN) $(GM_CORNERS:%=--corner %) --hand tt --hand ss_hot --out build/characterise/gm

# Gm of each input pair alone against the hand calculation
pairs: build/extracted/icfia_gm.spice $(DESIGN)
	$(PYTHON) -m whitefloor.characterise.pairs --netlist $< --design $(DESIGN) $(GM_CORNERS:%=--corner %)

# icfia_gm against the sizing tool's prediction
prediction: build/extracted/icfia_gm.spice $(DESIGN)
	$(PYTHON) -m whitefloor.characterise.prediction --netlist $< --design $(DESIGN) --out build/characterise/prediction

# Tool against ngspice: ID and gm of every finger, offset sigma of every matched pair
# WORKERS sets the ngspice runs at a time, which default to the cores that taskset leaves.
agreement: build/netlist/icfia_gm.spice $(DESIGN) $(TABLES)
	$(PYTHON) -m whitefloor.agreement.check --design $(DESIGN) --netlist build/netlist/icfia_gm.spice $(if $(WORKERS),--workers $(WORKERS))

# Offset Monte Carlo of the matched pairs, committed in data/ because a whole rebuild takes about four CPU hours
# Only the blocks that are stale or missing run again.
offset-monte-carlo: build/netlist/icfia_gm.spice $(DESIGN) $(TABLES)
	$(PYTHON) -m whitefloor.agreement.check --design $(DESIGN) --netlist build/netlist/icfia_gm.spice --generate $(if $(WORKERS),--workers $(WORKERS))

# Sign-off
signoff: $(NETLISTS) $(LAYOUTS) $(BENCHES)
	signoff run $(SIGNOFF_CONFIG)

# Tests
test: $(EXTRACTED) $(TABLES)
	$(PYTHON) -m pytest -ra

clean:
	rm -rf build
