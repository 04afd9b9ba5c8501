# ============================================================================
# Makefile   MINROC build, simulation and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists layout sim test signoff check clean

all: netlists layout

# ----------------------------------------------------------------------------
# Set-up and generated netlists
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the committed string netlist must equal a fresh one (signoff's rebuilt check)
netlists: build/gen/minroc_trim.spice

build/gen/minroc_trim.spice: scripts/gen_trim.py
	mkdir -p build/gen
	$(PYTHON) scripts/gen_trim.py --out $@

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------
layout: build/layout/minroc_core.gds

build/layout/minroc_core.gds: layout/minroc_core.py
	mkdir -p build/layout
	$(PYTHON) layout/minroc_core.py --out $@

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
sim: setup netlists build/extracted/minroc_core.spice
	$(PYTHON) scripts/sim.py --core build/extracted/minroc_core.spice

# the drawn core as Magic extracts it, matched against its schematic
build/extracted/minroc_core.spice: build/layout/minroc_core.gds cells/minroc_core.spice \
		cells/minroc_comp.spice cells/minroc_opamp.spice
	signoff extract signoff/minroc_core.toml minroc_core

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: setup netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

check: test signoff

clean:
	rm -rf build
