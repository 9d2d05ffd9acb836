# =============================================================================
# Makefile  build, main conversion and tests of sar8
# =============================================================================

SHELL      := /bin/bash
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT     := build/layout/split_array.gds
CELLS      := sample_switch plate_driver split_array comparator phase_gen vcm_divider
NETLISTS   := $(CELLS:%=build/spice/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_TABLE := build/signoff/sar8.sim.adc/spec/adc/tt/codes.txt

.PHONY: all main netlists rtl model layout layout-plot layout-calibrate test unit signoff crossings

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

model: build/sar8_model

# The model's runs are built by Verilator, about a hundred times faster than
# Icarus; the logic bench runs the same source in Icarus.
build/sar8_model: rtl/sar8_control.sv model/sar8_model.sv model/sar8_run.sv
	@mkdir -p build
	verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module sar8_run \
	    -Mdir build/model -o sar8_model $^ > build/model.log 2>&1 || { tail -20 build/model.log; exit 1; }
	cp build/model/sar8_model $@

# -----------------------------------------------------------------------------
# Drawn split array
# -----------------------------------------------------------------------------

layout: $(LAYOUT)

# Magic exits 0 on a script error, so an old GDS must not survive a failed run
$(LAYOUT): layout/split_array.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/split_array.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s $@ || { tail -20 build/layout.log; exit 1; }

# Rewrites the trim table of layout/split_array.tcl in a few minutes, outside CI
layout-calibrate: netlists
	tclsh layout/calibrate_lanes.tcl

layout-plot: $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/plot.tcl > build/layout-plot.log 2>&1 || { tail -20 build/layout-plot.log; exit 1; }
	@test -s doc/split_array_layout.png

# -----------------------------------------------------------------------------
# Main job and tests
# -----------------------------------------------------------------------------

# signoff sim exits non-zero while a row of the bench is not built (the
# model's agreement), so the table itself decides whether the job ran.
main: netlists rtl model layout
	signoff sim signoff/sar8.toml adc --corner tt || echo "some adc rows are unmet or not built, see signoff/pending"
	@test -s $(MAIN_TABLE) || { echo "no code table: the conversion did not complete"; exit 1; }
	@cat $(MAIN_TABLE)

unit: netlists rtl model
	tclsh tests/all.tcl

# The configurations run side by side, and each one's output is shown whole.
signoff: netlists rtl model layout
	@mkdir -p build
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "=== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

test: unit signoff
	@echo "=== signoff/pending"; cat signoff/pending

# -----------------------------------------------------------------------------
# Crossings outside CI
# -----------------------------------------------------------------------------

# Takes about a quarter of an hour on two cores and writes doc/crossings.md.
crossings: netlists rtl layout
	tclsh scripts/crossings.tcl
