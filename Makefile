# dryreset build

IVERILOG ?= iverilog
PYTHON ?= python3
BUILD := build/rtl

.PHONY: all rtl sequencer-bench test clean

all: rtl

rtl: $(BUILD)/sequencer.vvp

# Compile the sequencer alone, so that d_cosim finds it as the only top module
$(BUILD)/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

sequencer-bench:
	$(PYTHON) scripts/sequencer_bench.py --check

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
