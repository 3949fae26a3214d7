# ----------------------------------------------------------------------------
# Makefile   builds, tests and signs off the column readout
# ----------------------------------------------------------------------------

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff
BUILD    := build
CONFIG   := signoff/alpine_hush.toml
VENV     := $(BUILD)/venv
PACKAGES := numpy scipy pytest matplotlib
SIMFLAGS ?=

SEQUENCER_SOURCES := rtl/sequencer_cosim.sv rtl/sequencer.sv
COLUMN_SOURCES    := benches/column_rows.sv rtl/sequencer.sv

.PHONY: all rtl test signoff pending ci column-tt model-sweep model-table plots flow layout \
        extracted crossings clean

all: rtl

# ----------------------------------------------------------------------------
# sequencer for the ngspice d_cosim benches
# ----------------------------------------------------------------------------
rtl: $(BUILD)/sequencer.vvp $(BUILD)/column_rows.vvp

$(BUILD)/sequencer.vvp: $(SEQUENCER_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $(SEQUENCER_SOURCES)

$(BUILD)/column_rows.vvp: $(COLUMN_SOURCES) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s column_rows -o $@ $(COLUMN_SOURCES)

$(BUILD):
	mkdir -p $@

# ----------------------------------------------------------------------------
# loop core layout and its extraction with equal fingers merged
# ----------------------------------------------------------------------------
PYTHON_EXE ?= python3
LOOPCORE   := signoff/loopcore.toml

layout:
	$(PYTHON_EXE) layout/loopcore.py --out $(BUILD)/layout/loopcore.gds

extracted: layout
	$(SIGNOFF) extract -D merged= $(LOOPCORE) loopcore
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/loopcore.spice $(BUILD)/extracted/loopcore_merged.spice

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
# Built only when one of the packages cannot be imported, so that a fresh
# machine with an empty HOME needs nothing installed by hand.
venv: | $(BUILD)
	@$(VENV)/bin/python -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
	  ( $(PYTHON) -m venv $(VENV) && \
	    $(VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PACKAGES) )

# ----------------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------------
test: venv
	$(VENV)/bin/python -m pytest -q tests

# Both configurations simulate the loop core's extraction, so it is built
# from the layout first.
SIGNOFF_RUN := PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) run

signoff: rtl venv extracted
	$(SIGNOFF_RUN) $(LOOPCORE)
	$(SIGNOFF_RUN) $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The drawn core's own sign-off runs beside the column's, and its log is
# printed once both have ended. CI passes only if both do.
ci: rtl test extracted pending
	@$(SIGNOFF_RUN) $(LOOPCORE) > $(BUILD)/loopcore-signoff.log 2>&1 & drawn=$$!; \
	  $(SIGNOFF_RUN) $(CONFIG); models=$$?; \
	  wait $$drawn; core=$$?; \
	  echo "$(SIGNOFF_RUN) $(LOOPCORE)"; cat $(BUILD)/loopcore-signoff.log; \
	  test $$models -eq 0 -a $$core -eq 0
	@$(MAKE) --no-print-directory pending

# block benches at the corner crossings, outside CI
CROSSINGS := levelshift_block tgate_block samplehold_block colload_block pixel_block \
             rampgen_block ota_block stability

crossings: rtl venv
	for bench in $(CROSSINGS); do \
	  PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) sim crossings/crossings.toml $$bench \
	    --out $(BUILD)/crossings/$$bench || exit 1; \
	done

# whole column at typical, both speeds and both steps, on the loop core's
# extraction, which is made first where it is missing
column-tt: rtl venv
	@test -f $(BUILD)/extracted/loopcore_merged.spice || $(MAKE) --no-print-directory extracted
	PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) sim $(CONFIG) column --corner tt $(SIMFLAGS)

# reset-noise model at tt, ss_cold and ff_hot for edges of 1 to 10 us, into
# build/model/sweep.csv, where a corner that fails is written as failed
model-sweep: rtl venv
	@test -f $(BUILD)/extracted/loopcore_merged.spice || $(MAKE) --no-print-directory extracted
	PATH=$(abspath $(VENV))/bin:$$PATH $(VENV)/bin/python model/sweep.py --out $(BUILD)/model

model-table:
	$(PYTHON) model/loop.py --table

# datasheet plots from benches run at tt into build/plots, on the loop
# core's extraction, which is made first where it is missing; the model
# sweep's plot reads build/model/sweep.csv from make model-sweep
plots: rtl venv
	@test -f $(BUILD)/extracted/loopcore_merged.spice || $(MAKE) --no-print-directory extracted
	PATH=$(abspath $(VENV))/bin:$$PATH $(VENV)/bin/python doc/plots/make_plots.py

# sequencer through the OpenROAD flow into build/flow
flow:
	flow/run.sh $(BUILD)/flow

clean:
	rm -rf $(BUILD)
