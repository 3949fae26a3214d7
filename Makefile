# ----------------------------------------------------------------------------
# Makefile   builds, tests and signs off the column readout
# ----------------------------------------------------------------------------

IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff
BUILD    := build
CONFIG   := signoff/alpine_hush.toml

SEQUENCER_SOURCES := rtl/sequencer_cosim.sv rtl/sequencer.sv
COLUMN_SOURCES    := benches/column_rows.sv rtl/sequencer.sv

.PHONY: all rtl test signoff pending ci column-tt model-table clean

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
# tests and sign-off
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

ci: rtl test pending
	$(SIGNOFF) run $(CONFIG)
	@$(MAKE) --no-print-directory pending

# whole column at typical, both speeds and both steps
column-tt: rtl
	$(SIGNOFF) sim $(CONFIG) column --corner tt

model-table:
	$(PYTHON) model/loop.py --table

clean:
	rm -rf $(BUILD)
