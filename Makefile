# =============================================================================
# Makefile  build, main conversion and tests of sar8
# =============================================================================

SHELL      := /bin/bash
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := sample_switch plate_driver split_array comparator phase_gen vcm_divider
NETLISTS   := $(CELLS:%=build/spice/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_TABLE := build/signoff/sar8.sim.adc/spec/adc/tt/codes.txt

.PHONY: all main netlists rtl test unit signoff crossings

all: main

# -----------------------------------------------------------------------------
# Netlists and logic
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/spice/%.spice: cells/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/spice $< > /dev/null
	@test -s $@

rtl: build/sar8_cosim.vvp

build/sar8_cosim.vvp: rtl/sar8_control.sv rtl/sar8_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# -----------------------------------------------------------------------------
# Main job and tests
# -----------------------------------------------------------------------------

# signoff sim exits non-zero while a row of the bench is not built (the
# model's agreement), so the table itself decides whether the job ran.
main: netlists rtl
	signoff sim signoff/sar8.toml adc --corner tt || echo "some adc rows are unmet or not built, see signoff/pending"
	@test -s $(MAIN_TABLE) || { echo "no code table: the conversion did not complete"; exit 1; }
	@cat $(MAIN_TABLE)

unit: netlists rtl
	tclsh tests/all.tcl

signoff: netlists rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff
	@echo "=== signoff/pending"; cat signoff/pending

# -----------------------------------------------------------------------------
# Crossings outside CI
# -----------------------------------------------------------------------------

# Takes about half an hour on two cores and writes doc/crossings.md.
crossings: netlists rtl
	tclsh scripts/crossings.tcl
