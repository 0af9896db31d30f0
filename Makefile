# ringsampler: build, main job and tests
#   make        sets up build/venv, builds the logic and the core's GDS, and
#               runs the channel at typical: triangle records written, read
#               back, and the 16 intervals recovered
#   make test   what CI runs: pytest, the logic's testbench, signoff on every
#               configuration, then the pending list

VENV ?= build/venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
SIGNOFF ?= signoff
CORNER ?= tt

# signoff starts the command benches as python3, which must be the venv's
export PATH := $(abspath $(VENV))/bin:$(PATH)

include mk/readout.mk

# the core's layout, drawn by its script from the schematic
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
build/gds/core.gds: layout/core.py $(wildcard spice/*.sp)
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r layout/core.py

# the netlist that the benches simulate: Magic's extraction, reduced; the
# extraction runs on a copy of the configuration without that netlist, which
# does not exist yet
build/extracted/core_reduced.spice: build/gds/core.gds layout/reduce.py signoff/core.toml
	mkdir -p build/extracted
	grep -v '^extracted' signoff/core.toml > build/extracted/magic.toml
	$(SIGNOFF) extract build/extracted/magic.toml core
	python3 layout/reduce.py build/extracted/core.spice $@

.PHONY: all main test pytest signoff-run stop-sweep kick crossed mismatch curve layout-picture clean

all: main

$(VENV)/ready: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q numpy scipy pytest matplotlib
	touch $@

main: $(VENV)/ready build/readout.vvp build/extracted/core_reduced.spice
	$(PYTHON) benches/ramp.py --corner $(CORNER)

test: $(VENV)/ready build/readout.vvp build/extracted/core_reduced.spice pytest rtl-test signoff-run
	@echo "---- signoff/pending ----"
	@cat signoff/pending

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; OPEN passes, FAIL and ERROR stop make
signoff-run: $(VENV)/ready build/readout.vvp build/extracted/core_reduced.spice
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config -j $(JOBS); \
	done

# stop swept across one stage delay in the channel, with the clock running:
# every record must be whole (make stop-sweep CORNER=slow_cold)
stop-sweep: $(VENV)/ready build/readout.vvp
	$(PYTHON) benches/stopsweep.py $(CORNER)

# the kick of each opening cell left in the next sample at slow and fast, each
# trimmed to 197 and 203 ps, outside CI: under 0.5 mV for a full-range step
kick: $(VENV)/ready
	$(PYTHON) benches/kick.py

# each block's shortest bench at the crossed corners, outside CI
crossed: $(VENV)/ready
	$(PYTHON) benches/crossed.py

# the delay line's control curve on the core alone, and doc/delay_curve.png
curve: $(VENV)/ready
	$(PYTHON) benches/curve.py

# five fixed-seed mismatch samples of the delay, bandwidth and write-read benches at tt
mismatch: $(VENV)/ready build/readout.vvp
	@set -e; for bench in delay bandwidth writeread; do \
	  $(SIGNOFF) sim signoff/ringsampler.toml $$bench --corner tt --samples 5; \
	done

# the layout picture of the datasheet
layout-picture: build/gds/core.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd gds=build/gds/core.gds -rd png=doc/core_layout.png -r layout/picture.py

clean:
	rm -rf build
