# RHOTA build targets
SHELL := /bin/bash

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/rhota_trim_cosim.so
COSIM_SOURCES := cosim/rhota_trim_cosim.v rtl/rhota_trim.sv
SMOKE_DIR := build/cosim-smoke

.PHONY: cosim cosim-smoke

cosim: $(COSIM_LIB)

# Build the d_cosim library
# vlnggen names the library after its first .v argument and exits 0 even when
# Verilator fails, so the recipe starts clean and checks for the library.
$(COSIM_LIB): $(COSIM_SOURCES)
	@echo "cosim: building $@ with vlnggen"
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --build-jobs 2 ../../cosim/rhota_trim_cosim.v ../../rtl/rhota_trim.sv
	@test -f $@ || { echo "cosim: $@ was not built"; exit 1; }
	@echo "cosim: built $@"

# Run the search through d_cosim
# ngspice carries on with zero outputs when d_cosim cannot load the library,
# so the log is checked for that message as well as for the found code.
SMOKE_DECK := tests/cases/cosim_smoke.sp
# The deck's target index is 21, which is code 5.
SMOKE_CODE := 5

cosim-smoke: $(COSIM_LIB)
	@echo "cosim-smoke: running $(SMOKE_DECK)"
	mkdir -p $(SMOKE_DIR)
	ngspice -b $(SMOKE_DECK) > $(SMOKE_DIR)/smoke.log 2>&1
	@grep '^smoke\.' $(SMOKE_DIR)/smoke.log
	@! grep -q 'd_cosim failed to load simulation binary' $(SMOKE_DIR)/smoke.log || { echo "cosim-smoke: d_cosim did not load $(COSIM_LIB)"; exit 1; }
	@grep -qx 'smoke.code = $(SMOKE_CODE)' $(SMOKE_DIR)/smoke.log || { echo "cosim-smoke: expected code $(SMOKE_CODE)"; exit 1; }
	@grep -qx 'smoke.done_early = 0' $(SMOKE_DIR)/smoke.log || { echo "cosim-smoke: DONE rose before the fifth decision"; exit 1; }
	@grep -qx 'smoke.done = 1' $(SMOKE_DIR)/smoke.log || { echo "cosim-smoke: DONE did not rise"; exit 1; }
	@echo "cosim-smoke: pass, code $(SMOKE_CODE)"

# Draw the core and the detector into build/layout
# Magic goes on after a Tcl error in batch, so the log is read as well as the files.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl)
LAYOUT_GDS := build/layout/rhota_core.gds build/layout/rhota_detector.gds

.PHONY: layout picture

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: $(LAYOUT_SOURCES)
	@echo "layout: drawing rhota_core and rhota_detector with Magic"
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/rhota_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@! grep -Eiq '^(error|.*error while|.*invalid command)' build/layout/magic.log || { grep -Ei 'error|invalid command' build/layout/magic.log; echo "layout: Magic reported an error, see build/layout/magic.log"; exit 1; }
	@for file in $(LAYOUT_GDS); do test -s $$file || { echo "layout: $$file was not written"; exit 1; }; done
	@echo "layout: wrote $(LAYOUT_GDS)"

# Picture of the core for the documents
picture: layout
	$(PYTHON) layout/picture.py build/layout/rhota_core.gds rhota_core doc/rhota_core.png

# Python packages that the measurements and their tests import
PYTHON := python3
PACKAGES := numpy scipy pytest matplotlib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup tools trim pytest test crossings headroom

tools:
	@for tool in ngspice verilator iverilog magic netgen klayout openroad yosys openvaf signoff patch; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not installed"; exit 1; }; \
	done
	@test -f $(MAGIC_RC) || { echo "setup: no Magic set-up for sky130A under PDK_ROOT"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "setup: no OpenROAD flow scripts under FLOW_HOME"; exit 1; }
	@echo "setup: ngspice, verilator, iverilog, magic, netgen, klayout, openroad, yosys, openvaf, signoff, patch and the flow found"

setup: tools
	@echo "setup: installing $(PACKAGES)"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# Search at typical and print the code and the output before and after trim
# The bench simulates the drawn core's extraction and loads the model, so both are built first.
trim: setup layout model cosim
	signoff sim signoff/rhota.toml trim --corner tt

pytest: setup
	$(PYTHON) -m pytest -q tests

# Run every configuration and print what is still open
test: setup layout model cosim-smoke pytest
	@for config in $(CONFIGS); do \
	  echo "test: signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done
	@if [ -s signoff/pending ]; then echo "test: open items in signoff/pending"; cat signoff/pending; \
	else echo "test: signoff/pending is empty"; fi

# Print the amplifier's headroom at 5 mA and 1.6 V on the schematic
headroom: setup
	signoff sim benches/design.toml amp_headroom --schematic

# Run the short benches once at the crossings outside the sign-off corners
# Every bench runs even when one misses a row, and the misses are listed at the end.
CROSSING_BENCHES := loop psrr load_step flag flag_idle kick comparator startup dropout_ramp detector_window divider dc_states feedforward pulldown

crossings: setup
	@mkdir -p build/crossings
	@missed=""; for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench"; \
	  signoff sim benches/crossings.toml $$bench 2>&1 | tee build/crossings/$$bench.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "crossings: rows missed or not measured in:$$missed"; exit 1; fi; \
	echo "crossings: every row met"

# Plots and results tables of the datasheet from the last sign-off run
DATASHEET_RUN := build/signoff/rhota
DATASHEET_LABEL ?= the sign-off run

.PHONY: datasheet

datasheet: setup
	$(PYTHON) doc/plots.py $(DATASHEET_RUN) --label '$(DATASHEET_LABEL)'

.PHONY: logic flow

# Run the trim logic's bench and its reset test in Icarus
logic:
	$(PYTHON) tb/run_logic.py

# Take the trim logic through the OpenROAD flow on sky130hd
flow:
	$(PYTHON) flow/run_flow.py

# Compile the Verilog-A model for ngspice
MODEL_OSDI := build/model/rhota.osdi

.PHONY: model model-sweeps

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/rhota.va
	@echo "model: compiling $< with OpenVAF"
	mkdir -p $(dir $@)
	NO_COLOR=1 openvaf $< -o $@
	@test -f $@ || { echo "model: $@ was not written"; exit 1; }

# Record the trim transfer over temperature and the supply rejection against load through the model
# The blocks are characterised again at -40, 27 and 85 C, and the records land in build/model/sweeps.
model-sweeps: setup layout model
	signoff sim -j 2 model/sweeps.toml sweeps
	$(PYTHON) model/sweeps.py --table
