# dryreset build

IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/dryreset.toml
BUILD := build/rtl

.PHONY: all setup rtl pair-parameters FORCE layout conversion plots histograms crossings-model release-noise-check sequencer-bench test signoff clean

all: rtl layout

# Install the Python packages that the measurements and tests import
setup:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check pytest numpy gdstk

# Sequencer counts of the pair of columns
# The pair's discharge brings its column down from vdd. az, azh and ready move
# with its end, so that the on-time stays that of the single column.
PAIR_DISCHARGE_CYCLES ?= 14
PAIR_AZ_OPEN := $(shell expr 80 + $(PAIR_DISCHARGE_CYCLES) + 54)
PAIR_AZH_OPEN := $(shell expr 80 + $(PAIR_DISCHARGE_CYCLES) + 66)
PAIR_READY := $(shell expr 80 + $(PAIR_DISCHARGE_CYCLES) + 68)
PAIR_PARAMETERS := DISCHARGE_CYCLES=$(PAIR_DISCHARGE_CYCLES) AZ_OPEN=$(PAIR_AZ_OPEN) \
	AZH_OPEN=$(PAIR_AZH_OPEN) READY=$(PAIR_READY)

rtl: $(BUILD)/sequencer.vvp $(BUILD)/sequencer_pair.vvp $(BUILD)/offset_ramp.vvp

# Draw the comparator core
layout: build/gds/comparator.gds

build/gds/comparator.gds: layout/comparator.py
	$(PYTHON) layout/comparator.py --out $@

# Compile the sequencer alone, so that d_cosim finds it as the only top module
$(BUILD)/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# Compile the pair's sequencer with its own counts
# The counts go through a file that changes only with them, so that a count
# given on the command line rebuilds the image too.
$(BUILD)/sequencer_pair.parameters: FORCE
	@mkdir -p $(BUILD)
	@echo '$(PAIR_PARAMETERS)' | cmp -s - $@ || echo '$(PAIR_PARAMETERS)' > $@

$(BUILD)/sequencer_pair.vvp: rtl/sequencer.sv $(BUILD)/sequencer_pair.parameters
	$(IVERILOG) -g2012 -Wall $(addprefix -P sequencer.,$(PAIR_PARAMETERS)) -o $@ $<

FORCE:

# Print the pair's counts for the sequencer bench
pair-parameters:
	@echo $(PAIR_PARAMETERS)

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

# Run the model at the twelve crossings of process, supply (1.62, 1.98 V) and
# temperature (-40, 105 C) on the pixel's schematic, outside CI
CROSSING_JOBS ?= 4
CROSSINGS_MODEL_RUN ?= build/crossings/model

crossings-model: setup
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss,ff --at vdd=1.62,1.98 --at temp=-40,105 \
		-j $(CROSSING_JOBS) --out $(CROSSINGS_MODEL_RUN)

# Release the pixel on transient noise at the crossings whose reset pole lies within
# a factor of 20 of the follower's, from the folders of make crossings-model, outside CI
RELEASE_NOISE_CORNERS ?= tt_temp_-40.0_vdd_1.62 tt_temp_105.0_vdd_1.62 ss_temp_-40.0_vdd_1.62 ss_temp_105.0_vdd_1.62 \
	ff_temp_-40.0_vdd_1.62
RELEASE_NOISE_RUN ?= build/crossings/release_noise

release-noise-check: setup
	for corner in $(RELEASE_NOISE_CORNERS); do \
		test -d $(CROSSINGS_MODEL_RUN)/spec/model/$$corner || { echo "release-noise-check: no $$corner, run make crossings-model first" >&2; exit 1; }; \
	done
	mkdir -p $(RELEASE_NOISE_RUN)
	for corner in $(RELEASE_NOISE_CORNERS); do \
		$(PYTHON) scripts/release_noise_check.py $(CROSSINGS_MODEL_RUN)/spec/model/$$corner --jobs $(CROSSING_JOBS) \
			--out $(RELEASE_NOISE_RUN)/$$corner > $(RELEASE_NOISE_RUN)/$$corner.txt || exit 1; \
	done
	for corner in $(RELEASE_NOISE_CORNERS); do echo "$$corner"; cat $(RELEASE_NOISE_RUN)/$$corner.txt; done

sequencer-bench: rtl
	$(PYTHON) scripts/sequencer_bench.py --check
	$(PYTHON) scripts/sequencer_bench.py --check --pair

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
