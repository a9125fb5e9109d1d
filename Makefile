# ----------------------------------------------------------------
# Makefile: build and sign-off of every Husaro block
# ----------------------------------------------------------------

PYTHON_EXE ?= python3
PYTHON     ?= $(PYTHON_EXE)
BUILD      := build

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

GALLERY := input_device feedback_caps
CONFIGS := primitives csa_channel cds_cell
LIBRARY := $(wildcard husaro/*.py husaro/*/*.py)
GDS     := $(GALLERY:%=$(BUILD)/gds/%.gds)

.PHONY: all netlist devices layout views signoff test check benchmark $(CONFIGS:%=signoff-%)
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:

all: layout

# ---------------------------------------------------------------- netlist

netlist:
	@echo "netlist: no xschem schematic to netlist yet"

# ---------------------------------------------------------------- devices and layout

# Magic draws a block's devices inside its layout run, through the device
# cache in build/devices, so both targets build the same files.
devices layout: $(GDS)

.SECONDEXPANSION:
$(BUILD)/gds/%.gds: blocks/primitives/%.py $$(wildcard blocks/primitives/$$*.spice) $(LIBRARY)
	PYTHONPATH=. $(PYTHON) $<

# ---------------------------------------------------------------- views

views:
	@echo "views: no views yet"

# ---------------------------------------------------------------- signoff

# Each run owns build/signoff/NAME, so make -j may run them side by side.
signoff: $(CONFIGS:%=signoff-%)

$(CONFIGS:%=signoff-%): signoff-%: netlist layout views
	@mkdir -p $(BUILD)/signoff
	signoff run signoff/$*.toml 2>&1 | tee $(BUILD)/signoff/$*.log

# ---------------------------------------------------------------- tests

# pytest exits with 5 when it collects nothing, which fails here like any
# other non-zero exit.
test:
	@mkdir -p $(BUILD)/test
	@status=0; \
	PYTHONPATH=. $(PYTHON) -m pytest -q tests 2>&1 | tee $(BUILD)/test/pytest.log || status=$$?; \
	if [ $$status -eq 5 ]; then echo "test: pytest collected no tests"; fi; \
	exit $$status

# Tests run after signoff, since the marked ones read its report of the gallery.
check:
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory test || status=1; \
	exit $$status

# ---------------------------------------------------------------- benchmark

# Both gallery cells from an empty device cache, timed as whole processes.
benchmark:
	@scratch=$$(mktemp -d); \
	/usr/bin/time -f "gallery layout from an empty cache: %e s wall, %U s user, %S s system" \
	    sh -c "for cell in $(GALLERY); do HUSARO_BUILD=$$scratch PYTHONPATH=. $(PYTHON) blocks/primitives/\$$cell.py >/dev/null || exit 1; done"; \
	status=$$?; rm -rf $$scratch; exit $$status
