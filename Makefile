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

.PHONY: all main netlists rtl model layout layout-plot layout-calibrate test unit signoff crossings trim yield plots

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

# -----------------------------------------------------------------------------
# Converter trim and trimmed yield outside CI
# -----------------------------------------------------------------------------

# signoff sim numbers the samples of a row from seed 1, and a header of
# sample N differs from the nominal one only in MC_MM_SWITCH=1 and seed=N.
# So SAMPLE=N runs the nominal corner with --samples 0 and lets the bench
# draw sample N itself, which equals the yield run's sample N. SAMPLE=0 has
# no mismatch. The trim takes 7 to 11 CPU minutes and writes
# build/trim/trim_CORNER_SAMPLE.txt.
CORNER ?= tt
SAMPLE ?= 0

trim: netlists rtl layout
	signoff sim signoff/trim/trim.toml trim_converter --corner $(CORNER) --samples 0 \
	    -D sample=$(SAMPLE) -j 1 --out build/signoff/trim_$(CORNER)_$(SAMPLE)
	@test -s build/trim/trim_$(CORNER)_$(SAMPLE).txt
	@cat build/trim/trim_$(CORNER)_$(SAMPLE).txt

# Each of YIELD_SAMPLES samples is trimmed and converts the 16 held inputs at
# ss_cold, one ngspice at a time, YIELD_JOBS samples side by side. A sample
# takes about half a CPU hour. YIELD_SAMPLE=N with YIELD_INPUTS=0,255 runs
# sample N alone on a few inputs, to try the flow. The table is written
# whatever the samples give, failures included.
YIELD_SAMPLES ?= 9
YIELD_JOBS    ?= 3
YIELD_SAMPLE  ?= 0
YIELD_INPUTS  ?= all
YIELD_OUT     := build/signoff/yield
ifeq ($(YIELD_SAMPLE),0)
YIELD_SEEDS   := $(shell seq 1 $(YIELD_SAMPLES))
YIELD_RUN     := signoff sim signoff/trim/trim.toml yield --corner ss_cold --samples $(YIELD_SAMPLES) \
                 -j $(YIELD_JOBS) -D inputs=$(YIELD_INPUTS) --out $(YIELD_OUT)
else
YIELD_SEEDS   := $(YIELD_SAMPLE)
YIELD_RUN     := signoff sim signoff/trim/trim.toml yield --corner ss_cold --samples 0 \
                 -D sample=$(YIELD_SAMPLE) -D inputs=$(YIELD_INPUTS) -j 1 --out $(YIELD_OUT)
endif

yield: netlists rtl layout
	@mkdir -p build/yield
	@{ echo "commit = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/yield.md' || echo ' with uncommitted changes')"; \
	   echo "started = $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	   echo "corner = ss_cold"; \
	   echo "corner_text = ss, 1.62 V, -40 C, passives high"; \
	   echo "seeds = $(YIELD_SEEDS)"; \
	   echo "inputs = $$(tclsh <<< 'source scripts/adc_runs.tcl; puts [expr {"$(YIELD_INPUTS)" eq "all" ? $$adc_runs::held_codes : [split "$(YIELD_INPUTS)" ,]}]')"; \
	   echo "command = make yield YIELD_SAMPLES=$(YIELD_SAMPLES) YIELD_JOBS=$(YIELD_JOBS) YIELD_SAMPLE=$(YIELD_SAMPLE) YIELD_INPUTS=$(YIELD_INPUTS)"; \
	 } > build/yield/run.txt
	$(YIELD_RUN) || echo "some samples failed or missed, see the table"
	tclsh scripts/yield_table.tcl build/yield/run.txt $(YIELD_OUT)/spec/yield doc/yield.md

# -----------------------------------------------------------------------------
# Datasheet plots outside CI
# -----------------------------------------------------------------------------

# Runs the model at tt, the comparator at every corner and 10 trim samples at
# ss_cold, at most two ngspice processes at a time, then writes doc/plots/.
plots: netlists rtl model layout
	@command -v gnuplot > /dev/null || { export DEBIAN_FRONTEND=noninteractive; \
	    apt-get update -qq && apt-get install -y -qq gnuplot-nox > /dev/null; }
	tclsh scripts/plots.tcl
