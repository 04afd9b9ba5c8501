# ============================================================================
# Makefile   MINROC build, simulation and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup kit netlists layout sim test signoff check crossings datasheet clean

all: netlists layout

# ----------------------------------------------------------------------------
# Set-up and generated netlists
# ----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The kit is taken from PDK_ROOT alone. Targets that simulate or extract list
# kit as an order-only prerequisite, so the check never rebuilds them.
kit:
	@[ -n "$$PDK_ROOT" ] || { echo "PDK_ROOT is not set; it must name the folder that holds sky130A" >&2; exit 1; }
	@[ -d "$$PDK_ROOT/sky130A" ] || { echo "$$PDK_ROOT does not hold sky130A" >&2; exit 1; }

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
sim: setup netlists build/extracted/minroc_core.spice | kit
	$(PYTHON) scripts/sim.py --core build/extracted/minroc_core.spice

# the drawn core as Magic extracts it, matched against its schematic
build/extracted/minroc_core.spice: build/layout/minroc_core.gds cells/minroc_core.spice \
		cells/minroc_comp.spice cells/minroc_opamp.spice | kit
	signoff extract signoff/minroc_core.toml minroc_core

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: setup netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists layout | kit
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

check: test signoff

# ----------------------------------------------------------------------------
# Crossing corners, outside CI
# ----------------------------------------------------------------------------
# Each block's shortest bench runs once at every crossing corner, two at a
# time, and then the trim searches run two at a time, because each starts
# three simulations of its own. The search sets its own temperatures and
# supplies, so only a corner's process and passives reach it (xff_hot_low
# gives fast_hot's, and is run so that every crossing corner has its
# freq_pvt). CODE is the trim code found at tt.
# CORE=schematic runs core_loop on the core's schematic; otherwise it runs on
# the extracted core, or on the schematic with a failure listed where the
# drawn core fails LVS.
CODE              ?= 64
CORE              ?= drawn
CROSSING_DIR      := build/crossings
CROSSING_CORNERS  := xss_cold xff_hot_low xss_passive_low xff_passive_high
CROSSING_BENCHES  := trim_code trim_ends trim_dc bias opamp comp loop_ref loop_int core_loop
CROSSING_SEARCHES := xss_cold/trim xff_hot_low/trim xss_passive_low/trim xff_passive_high/trim
CROSSING_BLOCKS   := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(corner)/$(bench)))
CROSSING_RUNS     := $(CROSSING_BLOCKS) $(CROSSING_SEARCHES)

.PHONY: crossing-blocks crossing-searches $(addprefix crossing/,$(CROSSING_RUNS))

crossings: netlists layout | kit
	rm -rf $(CROSSING_DIR)
	mkdir -p $(CROSSING_DIR)/logs
	$(PYTHON) crossings/cut_trim_dc.py --out $(CROSSING_DIR)/trim_dc_cut.sp
	@if [ "$(CORE)" != schematic ]; then \
	  signoff extract crossings/minroc_core.toml minroc_core > $(CROSSING_DIR)/logs/core.lvs.log 2>&1; \
	  echo $$? > $(CROSSING_DIR)/logs/core.lvs.rc; \
	fi
	-$(MAKE) --no-print-directory -j2 -k crossing-blocks
	-$(MAKE) --no-print-directory -j2 -k crossing-searches
	@$(PYTHON) crossings/table.py $(CROSSING_DIR) $(CROSSING_RUNS) --core $(CORE) > $(CROSSING_DIR)/table.txt; \
	status=$$?; cat $(CROSSING_DIR)/table.txt; exit $$status

crossing-blocks: $(addprefix crossing/,$(CROSSING_BLOCKS))

crossing-searches: $(addprefix crossing/,$(CROSSING_SEARCHES))

# signoff sim exits 0 for a bench with no row even when it printed nothing,
# so table.py also fails a run that gave no figure.
$(addprefix crossing/,$(CROSSING_RUNS)): crossing/%:
	@corner=$(word 1,$(subst /, ,$*)); bench=$(word 2,$(subst /, ,$*)); \
	config=crossings/minroc.toml; options="-D code=$(CODE)"; \
	if [ $$bench = core_loop ]; then \
	  config=crossings/minroc_core.toml; options=; \
	  if [ "$(CORE)" = schematic ] || [ "$$(cat $(CROSSING_DIR)/logs/core.lvs.rc)" != 0 ]; then \
	    options=--schematic; \
	  fi; \
	fi; \
	echo "signoff sim $$config $$bench --corner $$corner $$options"; \
	signoff sim $$config $$bench --corner $$corner -j 1 $$options \
	  --out $(CROSSING_DIR)/runs/$$corner.$$bench > $(CROSSING_DIR)/logs/$$corner.$$bench.log 2>&1; \
	echo $$? > $(CROSSING_DIR)/logs/$$corner.$$bench.rc

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# Tables, curves and their data from a finished sign-off run in BUILD, whose
# name RUN is printed on every table and curve.
BUILD ?= build/signoff
GDS   ?= $(BUILD)/../layout/minroc_core.gds

datasheet:
	@[ -n "$(RUN)" ] || { echo "RUN must name the run, e.g. RUN='clean-clone CI run of commit 1234567'" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_data.py $(BUILD) --run "$(RUN)"
	$(PYTHON) scripts/area.py $(BUILD) --gds $(GDS) --run "$(RUN)"
	$(PYTHON) scripts/datasheet_plots.py
	$(PYTHON) scripts/datasheet_tables.py

clean:
	rm -rf build
