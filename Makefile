# ringsampler: build, main job and tests
#   make        builds the logic and runs the channel at typical: a ramp written,
#               read back, and the 16 intervals recovered
#   make test   what CI runs: pytest, the logic's testbench, signoff on every
#               configuration, then the pending list

PYTHON ?= python3
JOBS ?= $(shell nproc)
SIGNOFF ?= signoff

include mk/readout.mk

.PHONY: all main test pytest signoff-run stop-sweep clean

all: main

main: build/readout.vvp
	$(SIGNOFF) sim signoff/ringsampler.toml ramp --corner tt
	@cat build/signoff/ringsampler.sim.ramp/spec/ramp/tt/intervals.txt

test: build/readout.vvp pytest rtl-test signoff-run
	@echo "---- signoff/pending ----"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; OPEN passes, FAIL and ERROR stop make
signoff-run: build/readout.vvp
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config -j $(JOBS); \
	done

# stop swept across one stage delay in the channel, with the clock running:
# every record must be whole (make stop-sweep CORNER=slow_cold)
CORNER ?= tt
stop-sweep: build/readout.vvp
	$(PYTHON) benches/stopsweep.py $(CORNER)

clean:
	rm -rf build
