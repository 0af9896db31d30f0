# readout logic: co-simulation image and testbench, run from the project root

BUILD    ?= build
IVERILOG ?= iverilog
VVP      ?= vvp

# Keep the including Makefile's default goal.
readout_default_goal := $(.DEFAULT_GOAL)

$(BUILD)/readout.vvp: rtl/readout_cosim.sv rtl/readout.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s readout_cosim -o $@ $^

$(BUILD)/readout_tb.vvp: rtl/tb/readout_tb.sv rtl/readout.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s readout_tb -o $@ $^

.PHONY: rtl-test
rtl-test: $(BUILD)/readout_tb.vvp
	$(VVP) -n $<

.DEFAULT_GOAL := $(readout_default_goal)
