# squall-sampler builds

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build
ENCODER_DIR := $(BUILD)/encoder
ENCODER_SOURCES := $(ROOT)/rtl/encoder.sv $(ROOT)/rtl/encoder_cosim.sv

# Keep the tools away from the caller's home and terminal settings
export HOME := $(BUILD)/home
export TMPDIR := /tmp

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONVERTER_RUN := $(BUILD)/signoff/squall.sim.converter/spec/converter/typical

.PHONY: all encoder gds layout-picture test converter signoff schematic-figures crossed sweep-trk yield tha-mismatch wiring clean


all: encoder gds

encoder: $(ENCODER_DIR)/encoder_cosim.so

# Build the d_cosim library with the vlnggen script of ngspice
# The script names its library after the first source that ends in .v, so
# the wrapper is linked under that name and Verilator is told to read
# SystemVerilog.
$(ENCODER_DIR)/encoder_cosim.so: $(ENCODER_SOURCES)
	@echo "Building the encoder library for d_cosim"
	rm -rf $(ENCODER_DIR)
	mkdir -p $(ENCODER_DIR) $(HOME)
	ln -s $(ROOT)/rtl/encoder_cosim.sv $(ENCODER_DIR)/encoder_cosim.v
	cd $(ENCODER_DIR) && ngspice -n vlnggen -- -sv --top-module encoder_cosim \
		--build-jobs 2 $(ROOT)/rtl/encoder.sv encoder_cosim.v \
		< /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(ENCODER_DIR)/vlnggen.log; exit 1; }
	@echo "Wrote $@"

# Draw the track-and-hold core
gds: $(BUILD)/gds/tha.gds

$(BUILD)/gds/tha.gds: $(ROOT)/layout/tha.py $(BUILD)/python.stamp
	mkdir -p $(dir $@)
	$(PYTHON) $(ROOT)/layout/tha.py $@

# Draw the picture of the layout for the documents
layout-picture: $(BUILD)/gds/tha.gds
	$(PYTHON) $(ROOT)/layout/plot.py $< $(ROOT)/doc/tha_layout.png

# Install the Python packages once
$(BUILD)/python.stamp: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# Run the unit tests of the measurement code
test: $(BUILD)/python.stamp
	$(PYTHON) -m pytest -q tests

# Run the converter at typical and plot its spectrum
converter: encoder gds $(BUILD)/python.stamp
	signoff sim signoff/squall.toml converter --corner typical
	$(PYTHON) -m squall.plot $(CONVERTER_RUN) $(BUILD)/converter_spectrum.png

# Run every check of every configuration
signoff: encoder gds
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

# Run every bench on the schematics alone, to set beside the extracted figures
schematic-figures: encoder gds
	signoff sim signoff/squall.toml converter tha follower startup clkgen ladder statics --schematic \
		--out $(BUILD)/signoff/squall-schematic -j $(JOBS)

# Run 200 mismatch samples of statics at typical into doc/yield.rst
# A sample that misses a row makes signoff sim exit 1, and the report still lists it.
YIELD_DIR := $(BUILD)/signoff/yield
yield: encoder gds $(BUILD)/python.stamp
	-signoff sim signoff/squall.toml statics --corner typical --samples 200 -j $(JOBS) --out $(YIELD_DIR)
	$(PYTHON) -m squall.yield_report $(YIELD_DIR)/spec/statics $(ROOT)/doc/yield.rst $(ROOT)/doc/yield.png \
		"signoff sim signoff/squall.toml statics --corner typical --samples 200"

# Run 20 mismatch samples of the short track-and-hold bench at slow into doc/tha_mismatch.rst
# A sample below the row makes signoff sim exit 1, and the report still lists it.
THA_MISMATCH_DIR := $(BUILD)/signoff/tha_mismatch
THA_SAMPLES ?= 20
tha-mismatch: gds $(BUILD)/python.stamp
	-signoff sim signoff/squall.toml tha_mismatch --corner slow --samples $(THA_SAMPLES) -j $(JOBS) --out $(THA_MISMATCH_DIR)
	$(PYTHON) -m squall.tha_mismatch $(THA_MISMATCH_DIR)/spec/tha_mismatch $(ROOT)/doc/tha_mismatch.rst \
		"signoff sim signoff/squall.toml tha_mismatch --corner slow --samples $(THA_SAMPLES)"

# Extract the track-and-hold and give its wiring without the MIM plates, and the dummies' second diffusion
wiring: gds $(BUILD)/python.stamp
	signoff extract signoff/tha.toml tha
	$(PYTHON) -m squall.wiring $(BUILD)/extracted/tha.spice

# Run each block's shortest bench at the crossed corners into doc/crossed_corners.rst
crossed: gds $(BUILD)/python.stamp
	$(PYTHON) -m squall.crossed $(JOBS)

# Sweep the trk fall time and the dummy width at slow into doc/sweep_trk.rst
sweep-trk: $(BUILD)/python.stamp
	$(PYTHON) -m squall.sweep_trk $(JOBS)

clean:
	rm -rf $(BUILD)/encoder $(BUILD)/gds $(BUILD)/home

.PHONY: encoder-bench encoder-flow

# Run the encoder's Icarus bench and reset test
encoder-bench:
	$(PYTHON) -m squall.encoder_bench

# Take the encoder through the stock sky130hd flow
encoder-flow:
	$(PYTHON) -m squall.encoder_flow

.PHONY: curves datasheet

# Draw the datasheet's model curves from the signoff run into doc/
curves: $(BUILD)/python.stamp
	$(PYTHON) -m squall.curves $(BUILD)/signoff/squall/spec/model/typical/model.json \
		$(BUILD)/signoff/squall/spec/statics/typical_sample_1 $(ROOT)/doc

# Write the datasheet's table of rows and its curves from the values of the last make signoff
# RUN names that run in the table, for example RUN="the .ci/run of commit abc1234".
RUN ?= make signoff
datasheet: curves
	$(PYTHON) -m squall.rows $(ROOT)/doc/datasheet_rows.rst "$(RUN)" \
		signoff/squall.toml $(BUILD)/signoff/squall/spec/values.csv \
		signoff/tha.toml $(BUILD)/signoff/tha/spec/values.csv
