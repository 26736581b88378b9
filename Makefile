# ------------------------------------------------------------------------------
# Makefile               build, test and sign-off of ota_fc
# ------------------------------------------------------------------------------
PYTHON ?= python3
VENV   := build/venv
AMATS  := $(VENV)/bin/amats
SIZING := designs/ota_fc/sizing.toml
TABLE  := build/signoff/ota_fc/spec/table.md

# ALC-PSO at seed 2 gave the plain-diode sizing that the committed vector
# starts from (at e055134, before stage one held the crossings)
SEED  ?= 2
JOBS  ?= $(shell nproc)

# make compare runs ALC-PSO with both coefficient pairs at ALC_SEEDS, and
# HBPSO and DE at SEEDS. SEEDS given alone sets the seeds of all three.
SEEDS     ?= 1 2 3
# runs of make compare at a time, each with JOBS ngspice runs
RUNS      ?= 1
ALC_SEEDS ?= $(if $(filter command line environment,$(origin SEEDS)),$(SEEDS),1 2 3 4 5)

.PHONY: build test ota deps constants schematic layout rails netlist extract seed check-seed study datasheet loads size compare clean

build: deps constants schematic layout

deps: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e .
	touch $@

constants: deps
	$(AMATS) extract build/data/sky130_square_law.toml

schematic: deps
	$(AMATS) netlist $(SIZING) build/cells/ota_fc.spice

layout: deps
	$(AMATS) layout $(SIZING) build/gds/ota_fc.gds

# The rail check reads the rc netlist that signoff extract writes from the layout.
rails: build
	signoff extract signoff/ota_fc.toml
	$(AMATS) rails build/extracted/ota_fc.spice $(SIZING)

test: build
	$(VENV)/bin/python -m pytest -q tests
	$(MAKE) --no-print-directory rails
	signoff run signoff/ota_fc.toml

# The table is printed whatever the verdict, and the run's exit status is kept.
ota: build
	status=0; signoff run signoff/ota_fc.toml || status=$$?; \
	cat $(TABLE) || status=1; exit $$status

# ------------------------------------------------------------------------------
# Generators outside CI
# ------------------------------------------------------------------------------

netlist: deps
	$(AMATS) netlist $(SIZING) cells/ota_fc.spice

extract: deps
	$(AMATS) extract data/sky130_square_law.toml

seed: deps
	$(AMATS) seed designs/ota_fc/vector.toml $(SIZING)

# The sizer writes the vector and the sizing, and the netlist follows them.
size: deps
	$(AMATS) size --optimiser alc-pso --seed $(SEED) --jobs $(JOBS)
	$(AMATS) netlist $(SIZING) cells/ota_fc.spice

compare: deps
	$(AMATS) compare --alc-seeds "$(ALC_SEEDS)" --seeds "$(SEEDS)" --runs $(RUNS) --jobs $(JOBS) --commit $$(git rev-parse --short HEAD)

check-seed: deps
	$(AMATS) check-seed

study: deps
	$(AMATS) study temperature

# Run by hand after a sign-off run. CI leaves it out because the datasheet is
# read from the run folder, which exists only once signoff run has finished.
datasheet: deps
	$(AMATS) datasheet build/signoff/ota_fc doc/ota_fc.rst --commit $$(git rev-parse --short HEAD)

# The load and feedback report is made from the rc netlist of the committed sizing.
loads: build
	signoff extract signoff/ota_fc.toml
	$(AMATS) loads build/extracted/ota_fc.spice doc/loads.md --commit $$(git rev-parse --short HEAD)

clean:
	rm -rf build
