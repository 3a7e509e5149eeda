# dryreset build

IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dryreset.toml
BUILD := build/rtl

.PHONY: all setup rtl layout conversion plots histograms sequencer-bench test signoff clean

all: rtl layout

# Install the Python packages that the measurements and tests import
setup:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check pytest numpy gdstk

rtl: $(BUILD)/sequencer.vvp $(BUILD)/offset_ramp.vvp

# Draw the comparator core
layout: build/gds/comparator.gds

build/gds/comparator.gds: layout/comparator.py
	$(PYTHON) layout/comparator.py --out $@

# Compile the sequencer alone, so that d_cosim finds it as the only top module
$(BUILD)/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# Compile the offset bench's ramp control
$(BUILD)/offset_ramp.vvp: tb/offset_ramp.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# Convert two rows at typical and print the codes
conversion: setup rtl
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

# Redraw the datasheet plots: the typical conversion of the last sign-off run and the drawn core
plots: layout
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check matplotlib
	PYTHONPATH=. $(PYTHON) scripts/plot_conversion.py
	$(PYTHON) layout/plot.py build/gds/comparator.gds doc/comparator_layout.png

# Run the model at every corner and draw its CDS histograms, with the comparator
# figures of the last sign-off run
HISTOGRAM_JOBS ?= 3
HISTOGRAM_RUN ?= build/histograms/model
HISTOGRAM_VALUES ?= build/signoff/dryreset/spec/values.csv
HISTOGRAM_PAGE ?= doc/cds_histograms

histograms: setup
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check matplotlib
	test -f $(HISTOGRAM_VALUES) || { echo "histograms: no $(HISTOGRAM_VALUES), run make signoff first" >&2; exit 1; }
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss,ff -j $(HISTOGRAM_JOBS) --out $(HISTOGRAM_RUN)
	PYTHONPATH=. $(PYTHON) -m model.histograms --model-run $(HISTOGRAM_RUN) --values $(HISTOGRAM_VALUES) \
		--table $(HISTOGRAM_PAGE).md --plot $(HISTOGRAM_PAGE).png

sequencer-bench: rtl
	$(PYTHON) scripts/sequencer_bench.py --check

test: setup rtl
	$(PYTHON) -m pytest -q tests
	$(PYTHON) scripts/sequencer_bench.py --check

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

# Sequencer through the stock flow
.PHONY: flow
flow:
	$(PYTHON) flow/run.py
