# ----------------------------------------------------------------
# Makefile: build and sign-off of every Husaro block
# ----------------------------------------------------------------

PYTHON_EXE ?= python3
BUILD      := build
PDK        ?= sky130A

# kit folder, from the environment only
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: it must name the folder that holds $(PDK))
endif

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

GALLERY := input_device feedback_caps current_mirror mirror_ratio common_centroid mos_capacitor follower_pocket resistor_strips capacitor_chain centroid_cross tracks_over_mirror array_over_strips grid_over_mirror
CONFIGS := primitives csa_channel cds_cell
LIBRARY := $(wildcard husaro/*.py husaro/*/*.py)
ROWS    := nfet_short_a nfet_short_aa nfet_odd nfet_least pfet_row pfet_odd pfet_least
GDS     := $(GALLERY:%=$(BUILD)/gds/%.gds) $(ROWS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/pfet_capacitor.gds

.PHONY: all setup sizing netlist devices layout extracted check-extraction views signoff guard test check crossings benchmark $(CONFIGS:%=signoff-%)
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: sizing netlist layout extracted

# ---------------------------------------------------------------- set-up

# PYTHON named on the command line or in the environment is used as it is.
# Otherwise every step runs in build/venv, which sees the site packages of
# PYTHON_EXE (where klayout is installed) and holds the package and pytest.
VENV := $(BUILD)/venv

ifeq ($(origin PYTHON),undefined)
PYTHON := $(abspath $(VENV))/bin/python
SETUP  := $(VENV)/.stamp
endif

setup: $(VENV)/.stamp

$(VENV)/.stamp: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e ".[test]"
	$(VENV)/bin/python -c "import klayout.db" || { echo "setup: klayout.db does not import from the site packages of $(PYTHON_EXE)"; exit 1; }
	touch $@

# ---------------------------------------------------------------- sizing

# gm/ID tables, one sweep per device, corner and temperature
SIZING_JOBS ?= $(shell nproc)

sizing: $(BUILD)/sizing/csa_channel.json $(BUILD)/sizing/cds_cell.json

$(BUILD)/sizing/tables.stamp: $(wildcard husaro/sizing/*.py) husaro/spice.py husaro/tech.py | $(SETUP)
	PYTHONPATH=. $(PYTHON) -m husaro.sizing.tables --out $(BUILD)/sizing --jobs $(SIZING_JOBS)
	touch $@

# sampling switch by ngspice runs
$(BUILD)/sizing/cds_cell.json: blocks/cds_cell/sizing.py husaro/capacitor.py husaro/spice.py | $(SETUP)
	@mkdir -p $(@D)
	PYTHONPATH=. $(PYTHON) $< --json $@ --jobs $(SIZING_JOBS) | tee $(BUILD)/sizing/cds_cell.txt

$(BUILD)/sizing/csa_channel.json: blocks/csa_channel/sizing.py $(BUILD)/sizing/tables.stamp signoff/csa_channel.limits.toml | $(SETUP)
	PYTHONPATH=. $(PYTHON) $< --tables $(BUILD)/sizing --json $@ | tee $(BUILD)/sizing/csa_channel.txt

# ---------------------------------------------------------------- netlist

BLOCKS := csa_channel cds_cell

netlist: $(BLOCKS:%=$(BUILD)/netlist/%.spice)

# xschem netlists the schematic in batch, with the kit's xschemrc for the
# sky130_fd_pr symbols, as a .subckt with its pins in the symbol's order.
# It needs HOME/.xschem, so it runs with a home of its own under build.
XSCHEM_HOME := $(abspath $(BUILD))/xschem_home
XSCHEMRC    := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

$(BLOCKS:%=$(BUILD)/netlist/%.spice): $(BUILD)/netlist/%.spice: blocks/$$*/$$*.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- devices and layout

# Magic draws a block's devices inside its layout run, through the device
# cache in build/devices, so both targets build the same files.
devices layout: $(GDS) $(BUILD)/gds/csa_channel.gds $(BUILD)/gds/cds_cell.gds

$(BUILD)/gds/%.gds: blocks/primitives/%.py $$(wildcard blocks/primitives/$$*.spice) $(LIBRARY) | $(SETUP)
	PYTHONPATH=. $(PYTHON) $<

# gallery scripts that import another
$(BUILD)/gds/mirror_ratio.gds: blocks/primitives/current_mirror.py
$(BUILD)/gds/centroid_cross.gds: blocks/primitives/common_centroid.py
$(BUILD)/gds/tracks_over_mirror.gds: blocks/primitives/current_mirror.py
$(BUILD)/gds/grid_over_mirror.gds: blocks/primitives/current_mirror.py blocks/primitives/tracks_over_mirror.py
$(BUILD)/gds/array_over_strips.gds: blocks/primitives/resistor_strips.py blocks/primitives/feedback_caps.py

$(BUILD)/gds/pfet_capacitor.gds: blocks/primitives/mos_capacitor.py blocks/primitives/pfet_capacitor.spice $(LIBRARY) | $(SETUP)
	PYTHONPATH=. $(PYTHON) $< pfet_capacitor

# gallery of sizes
$(ROWS:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: blocks/primitives/device_rows.py blocks/primitives/%.spice $(LIBRARY) | $(SETUP)
	PYTHONPATH=. $(PYTHON) $< $*

# channel from the gallery's builders
CHANNEL_PARTS := $(wildcard blocks/csa_channel/*.py) $(wildcard blocks/primitives/*.py)

$(BUILD)/gds/csa_channel.gds: $(BUILD)/netlist/csa_channel.spice $(CHANNEL_PARTS) $(LIBRARY) | $(SETUP)
	PYTHONPATH=. $(PYTHON) blocks/csa_channel/layout.py

$(BUILD)/gds/cds_cell.gds: $(BUILD)/netlist/cds_cell.spice blocks/cds_cell/layout.py $(LIBRARY) | $(SETUP)
	PYTHONPATH=. $(PYTHON) blocks/cds_cell/layout.py

# ---------------------------------------------------------------- extraction

# Each cell is extracted with the kit's tech file copied into build/tech, its
# MiM planes in order, and with the kit's own file for the comparison.
CELLS         := $(GALLERY) $(ROWS) pfet_capacitor $(BLOCKS)
EXTRACTED     := $(CELLS:%=$(BUILD)/extracted/%.spice)
KIT_EXTRACTED := $(CELLS:%=$(BUILD)/extracted/kit/%.spice)
EXTRACTION    := husaro/extraction.py husaro/magic.py

extracted: $(EXTRACTED)

$(EXTRACTED): $(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(EXTRACTION) | $(SETUP)
	PYTHONPATH=. $(PYTHON) -m husaro extract $* --out $@

$(KIT_EXTRACTED): $(BUILD)/extracted/kit/%.spice: $(BUILD)/gds/%.gds $(EXTRACTION) | $(SETUP)
	PYTHONPATH=. $(PYTHON) -m husaro extract $* --planes kit --out $@

# the own netlists against the kit's, cell by cell
check-extraction: $(EXTRACTED) $(KIT_EXTRACTED) | $(SETUP)
	PYTHONPATH=. $(PYTHON) -m husaro check-extraction $(CELLS)

# ---------------------------------------------------------------- views

views:
	@echo "views: no views yet"

# ---------------------------------------------------------------- signoff

# one folder per run
signoff: $(CONFIGS:%=signoff-%)

$(CONFIGS:%=signoff-%): signoff-%: netlist layout extracted views
	@mkdir -p $(BUILD)/signoff
	signoff run signoff/$*.toml 2>&1 | tee $(BUILD)/signoff/$*.log

# ---------------------------------------------------------------- tests

# pytest exits with 5 when it collects nothing, which fails here like any
# other non-zero exit.
test: sizing netlist extracted | $(SETUP)
	@mkdir -p $(BUILD)/test
	@status=0; \
	PYTHONPATH=. $(PYTHON) -m pytest -q tests 2>&1 | tee $(BUILD)/test/pytest.log || status=$$?; \
	if [ $$status -eq 5 ]; then echo "test: pytest collected no tests"; fi; \
	exit $$status

# M1's guard ring and the shield over IN
guard: $(BUILD)/gds/csa_channel.gds | $(SETUP)
	PYTHONPATH=. $(PYTHON) -m husaro check-guard $<

# Tests run after signoff, since the marked ones read its report of the gallery.
check:
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory guard || status=1; \
	$(MAKE) --no-print-directory check-extraction || status=1; \
	$(MAKE) --no-print-directory test || status=1; \
	exit $$status

# ---------------------------------------------------------------- crossing study

# The shortest benches at the crossings of the specification's ranges, and
# every row at both ends of the supply, on the extracted layouts. It runs
# outside CI and keeps each run's figures in build/crossings/NAME.
STUDY_JOBS ?= $(shell nproc)
STUDY      := signoff sim -j $(STUDY_JOBS)
CROSSED    := slow_cold,fast_cold_high fast_hot_low,slow_hot_low \
              tt_cap_high,ss_cap_high,ff_cap_high,tt_cap_low,ss_cap_low,ff_cap_low
CROSS_TEMP := -20 85 27
CROSS_NAME := cold hot cap

crossings: netlist layout extracted
	@mkdir -p $(BUILD)/crossings
	@set -e; for index in 1 2 3; do \
	    corners=$$(echo $(CROSSED) | cut -d' ' -f$$index); \
	    temp=$$(echo $(CROSS_TEMP) | cut -d' ' -f$$index); \
	    name=$$(echo $(CROSS_NAME) | cut -d' ' -f$$index); \
	    $(STUDY) signoff/crossings/csa_channel.toml pulse reset supply --corner $$corners --at temp=$$temp \
	        --out $(BUILD)/crossings/csa_channel_$$name > $(BUILD)/crossings/csa_channel_$$name.txt 2>&1 || true; \
	    $(STUDY) signoff/crossings/cds_cell.toml transfer --corner $$corners --at temp=$$temp \
	        --out $(BUILD)/crossings/cds_cell_$$name > $(BUILD)/crossings/cds_cell_$$name.txt 2>&1 || true; \
	done
	@set -e; for vdd in 1.62 1.98; do \
	    $(STUDY) signoff/csa_channel.toml pulse noise reset supply linearity --at vdd=$$vdd \
	        --out $(BUILD)/crossings/csa_channel_$$vdd > $(BUILD)/crossings/csa_channel_$$vdd.txt 2>&1 || true; \
	    $(STUDY) signoff/cds_cell.toml transfer pattern pedestal pipeline --at vdd=$$vdd \
	        --out $(BUILD)/crossings/cds_cell_$$vdd > $(BUILD)/crossings/cds_cell_$$vdd.txt 2>&1 || true; \
	done
	@grep -H "^row" $(BUILD)/crossings/*.txt

# ---------------------------------------------------------------- benchmark

# gallery layout from an empty cache
benchmark: | $(SETUP)
	@scratch=$$(mktemp -d); \
	/usr/bin/time -f "gallery layout from an empty cache: %e s wall, %U s user, %S s system" \
	    sh -c "for cell in $(GALLERY); do HUSARO_BUILD=$$scratch PYTHONPATH=. $(PYTHON) blocks/primitives/\$$cell.py >/dev/null || exit 1; done"; \
	status=$$?; rm -rf $$scratch; exit $$status
