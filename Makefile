# ------------------------------------------------------------------------------
# Makefile    main run, tests and sign-off of tsuru-tap
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
SIM     := signoff sim signoff/tsuru_tap.toml
RUNS    := build/signoff/tsuru_tap.sim

.PHONY: all tools cosim headers unit logic signoff test blocks clean

# ------------------------------------------------------------------------------
# Main run: the whole chain at the typical corner
# ------------------------------------------------------------------------------

all: tools cosim
	$(SIM) pulse --corner tt
	$(SIM) chain --corner tt
	$(SIM) trim --corner tt
	$(PYTHON) tools/report.py $(RUNS).pulse/spec/pulse/tt $(RUNS).chain/spec/chain/tt $(RUNS).trim/spec/trim/tt doc/plots

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

tools: $(VENV)/.done headers

$(VENV)/.done: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cosim:
	bash dv/build_cosim.sh build/cosim

headers: $(foreach corner,$(CORNERS),build/dev/header_$(corner).spice)

build/dev/header_%.spice: tools/kit_header.py signoff/tsuru_tap.limits.toml
	mkdir -p $(@D)
	python3 tools/kit_header.py $* > $@

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: unit logic signoff

unit: tools
	$(PYTHON) -m pytest -q tests

logic:
	bash dv/run_logic.sh build/logic | tee build/logic.txt
	@! grep -Ev ' = 0$$' build/logic.txt

# Every configuration runs whole; the pending list is printed after each.
signoff: tools cosim
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

# Block benches at the typical corner, outside sign-off
blocks: headers
	@for deck in benches/blocks/*.sp; do \
	    echo "---- $$deck"; ngspice -b $$deck 2>&1 | grep -E '^[a-z_0-9]+ = ' || exit 1; \
	done

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Crossed corners, outside CI
# ------------------------------------------------------------------------------

.PHONY: crossed

# Every block bench and the chain, loop, startup and power benches at the four
# crossed corners and at their nearest locked corners; build/crossed/summary.md
crossed:
	python3 tools/crossed_corners.py --out build/crossed

# ------------------------------------------------------------------------------
# Layout of the tap array, checked by signoff/tap_array.toml
# ------------------------------------------------------------------------------

.PHONY: layout layout-png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := cells/tap_array.spice cells/tap.spice cells/tap_dac.spice cells/bias.spice cells/parray_dn.spice

layout: build/extracted/tap_array_merged.spice

# Every bench simulates the extracted array with the fingers of each device as
# one instance, which the simulator solves exactly as the separate fingers in
# a little over half the time. Magic's own netlist comes from a copy of the
# array's configuration that does not name the merged one.
build/extracted/tap_array_merged.spice: build/gds/tap_array.gds tools/merge_fingers.py
	mkdir -p build/layout
	grep -v '^extracted' signoff/tap_array.toml > build/layout/magic_netlist.toml
	signoff extract build/layout/magic_netlist.toml tap_array > build/layout/extract.log 2>&1 || { tail -20 build/layout/extract.log; exit 1; }
	python3 tools/merge_fingers.py build/extracted/tap_array.spice $@

# Magic runs in its own folder, so the generator cells it may write stay there.
build/gds/tap_array.gds: layout/tap_array.tcl $(DRAWN)
	rm -f $@
	mkdir -p $(@D) build/layout
	cd build/layout && TAP_ARRAY_GDS=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/tap_array.tcl) < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }

layout-png: build/gds/tap_array.gds
	$(or $(PYTHON_EXE),$(PYTHON)) tools/layout_png.py $< doc/layout.png

# The array's configuration judges the GDS that this makes.
signoff: layout

# ------------------------------------------------------------------------------
# Tap margins and DAC span at the five corners, outside CI
# ------------------------------------------------------------------------------

.PHONY: tap-margins

# The chain bench at each corner gives the calibration codes that the tap
# bench then runs at. The tables go to $(TAP_RUNS)/summary.md.
TAP_RUNS ?= build/tap_margins

tap-margins: headers cosim layout
	python3 tools/tap_margins.py --out $(TAP_RUNS)

# ------------------------------------------------------------------------------
# Code law of the poly arrays, outside CI
# ------------------------------------------------------------------------------

.PHONY: parray-law

# The array bench at the five corners and at typical transistors, 1.7 V and
# 85 C. Every run must give all its figures and no law miss. The table of bit
# weights, steps and law error goes to $(LAW_RUNS)/summary.md.
LAW_RUNS    ?= build/parray_law
LAW_CROSSED := typical_hot_low_supply
LAW_FIGURES := 343
LAW_FATAL   := ^Error|aborted|no simulations run|[Cc]annot open|could not find|[Tt]imestep too small

parray-law: headers
	@mkdir -p $(LAW_RUNS)
	@python3 tools/kit_header.py --corner $(LAW_CROSSED) tt 1.7 85 nom nom > $(LAW_RUNS)/header_$(LAW_CROSSED).spice
	@status=0; \
	summary=$(LAW_RUNS)/summary.md; \
	echo '| Corner | Array | Bit 0 | Bit 1 | Bit 2 | Bit 3 | Bit 4 | Step 16 | Step min | Step max | Own step min | Own step max | Law error (%) | Scale |' > $$summary; \
	echo '|---|---|---|---|---|---|---|---|---|---|---|---|---|---|' >> $$summary; \
	for corner in $(CORNERS) $(LAW_CROSSED); do \
	    header=build/dev/header_$$corner.spice; \
	    [ $$corner = $(LAW_CROSSED) ] && header=$(LAW_RUNS)/header_$$corner.spice; \
	    deck=$(LAW_RUNS)/$$corner.sp; \
	    log=$(LAW_RUNS)/$$corner.log; \
	    sed 's|^\.include build/dev/header_tt\.spice$$|.include '"$$header"'|' benches/blocks/parray.sp > $$deck; \
	    if [ "$$(grep -Fcx ".include $$header" $$deck)" != 1 ]; then \
	        echo "$$corner: the deck's header line was not replaced"; status=1; continue; \
	    fi; \
	    ngspice -b $$deck > $$log 2>&1 || echo "$$corner: ngspice exited with $$?" >> $$log; \
	    figures=$$({ grep -E '^[a-z_0-9]+ = -?[0-9]+(\.[0-9]+)?(e[-+][0-9]+)?$$' $$log || true; } | cut -d' ' -f1 | sort -u | wc -l); \
	    misses=$$(sed -n 's/^law_misses = \([0-9][0-9]*\)$$/\1/p' $$log); \
	    echo "$$corner: $$figures of $(LAW_FIGURES) figures, law_misses = $${misses:-missing}"; \
	    if grep -E '$(LAW_FATAL)' $$log; then status=1; fi; \
	    if [ $$figures != $(LAW_FIGURES) ] || [ "$$misses" != 0 ]; then status=1; fi; \
	    awk -v corner=$$corner -f benches/blocks/parray_table.awk $$log >> $$summary; \
	done; \
	cat $$summary; \
	exit $$status

# ------------------------------------------------------------------------------
# Trim decisions against the settled detector, outside CI
# ------------------------------------------------------------------------------

.PHONY: trim-decisions

# The trim bench's deck at one corner with a 10 ps step under the tone, and a
# held run of the core at each decision's codes; the table goes to
# $(DECISION_RUNS)/runs/spec/trim_decisions/$(CORNER)/decisions.md
CORNER        ?= slow_hot
DECISION_RUNS ?= build/trim_decisions/$(CORNER)

trim-decisions: tools cosim layout
	rm -rf $(DECISION_RUNS)
	$(PYTHON) tools/trim_decisions.py --corner $(CORNER) --out $(DECISION_RUNS) --jobs 3
