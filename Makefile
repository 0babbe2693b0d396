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
