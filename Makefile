# fieref build and check

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp
PYTHON_EXE ?= python3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bgr_core bgr_amp bgr_bias bgr_start ls_up tmux tbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
# the blocks drawn so far, each by layout/BLOCK.py
DRAWN := bgr_core bgr_amp bgr_bias bgr_start
GDS := $(DRAWN:%=build/gds/%.gds)
PEX := $(DRAWN:%=build/pex/%.spice)

.PHONY: all netlists logic gds pex layout-plot top model test rules unit signoff plots datasheet mismatch straps crossings flow clean

all: netlists logic top

# LEAF NETLISTS
# xschem exits 1 without a netlist where HOME has no .xschem folder, so make it first.
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; exit 1; }

# DRAWN BLOCKS
# KLayout's Python (PYTHON_EXE) draws each block from the kit's PCells; bgr_core also reads
# the count list.
gds: $(GDS)

build/gds/bgr_core.gds: cells/bgr_core.counts

# Every drawn block: layout/BLOCK.py writes build/gds/BLOCK.gds and its report, which ends
# with the dummies it drew (dummy_MODEL = N); the scripts check their resistors against
# the block's netlist.
# The kit's PCell library writes its preprocessed modules into the temp folder under fixed
# names and deletes them once loaded, so two scripts started together (the planted faults'
# builds run side by side) delete each other's files: each run gets a temp folder of its own.
LAYOUT_RUN = tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/$*.py
LAYOUT_END = status=$$?; rm -rf $$tmp; exit $$status

build/gds/%.gds: layout/%.py layout/kit.py build/netlist/%.spice
	@mkdir -p build/gds
	$(LAYOUT_RUN) >build/gds/$*.log; $(LAYOUT_END)
	@cat build/gds/$*.log

# Each block's extraction for simulation: Magic's netlist through signoff, less the dummies
# whose every terminal sits on one net (the layout's report gives how many it drew).
pex: $(PEX)

build/pex/%.spice: build/gds/%.gds build/netlist/%.spice scripts/dummies.tcl
	@mkdir -p build/pex
	signoff extract signoff/$*.toml $*
	tclsh scripts/dummies.tcl build/extracted/$*.spice $@ build/gds/$*.log

layout-plot: $(DRAWN:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: build/gds/%.gds
	$(LAYOUT_RUN) --plot $@; $(LAYOUT_END)

# TYPICAL TOP BENCH
# The top bench simulates the drawn blocks from their extractions, so it needs the GDS and pex.
top: netlists logic pex
	signoff sim signoff/fieref.toml top --corner tt --samples 0

# REAL-NUMBER MODEL AGAINST THE TRANSISTORS AT TT
model: netlists logic pex
	signoff sim signoff/fieref.toml model --corner tt --out build/sim-model-tt

# CHECKS
# The measurement and logic tests first, then the own rule check of the drawn blocks, then
# signoff whole on every configuration.
test: netlists logic gds pex unit rules signoff

unit:
	@mkdir -p build
	tclsh scripts/bgr_core_sch.tcl build/bgr_core.sch
	@cmp -s build/bgr_core.sch cells/bgr_core.sch || { echo "cells/bgr_core.sch differs from what scripts/bgr_core_sch.tcl types out of cells/bgr_core.counts"; exit 1; }
	tclsh tests/measure_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/datasheet_test.tcl
	tclsh tests/logic_test.tcl
	tclsh tests/rules_test.tcl
	tclsh tests/dummies_test.tcl
	tclsh tests/flow_test.tcl
	tclsh scripts/logic_bench.tcl

# LU.b and the wide-line spacing of every drawn block, besides the kit's DRC deck
rules: $(GDS)
	@for block in $(DRAWN); do \
	  tclsh scripts/rules.tcl -out build/rules/$$block build/gds/$$block.gds $$block || exit 1; \
	done

# The block configurations run beside the whole macro's, each into its own log, printed
# when all have ended; any verdict other than PASS or OPEN fails the target.
BLOCK_CONFIGS := $(filter-out %.limits.toml signoff/fieref.toml,$(wildcard signoff/*.toml))
signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  signoff run $$config >build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/fieref.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# MISMATCH, OUTSIDE CI
# 200 fixed-seed samples of the top bench at tt on the schematic, split by group.
mismatch: netlists logic
	tclsh scripts/mismatch.tcl 200 4

# STRAP WIRING, OUTSIDE CI
# The tc bench at tt, ss_cold and ff_hot on the schematic, plain and with the layout script's
# strap figures in series with each chain and with Q1's and Q2's emitters (3.9e-3/K), two
# signoff runs at once; everything stays in build/straps.
straps: netlists logic gds
	tclsh scripts/straps.tcl 2

# CROSSINGS
# Each block's shortest bench at the crossing corners of crossings/fieref.toml, once before
# the corners count as closed; not part of the test target. The last run took 22 minutes
# with seven ngspice at once (CORES=7); an operating point that searches for minutes can
# make it two or three times longer.
CORES ?= 2
crossings: netlists logic
	tclsh scripts/crossings.tcl $(CORES)

# DATASHEET
# From the run folders of the last whole signoff run of both configurations; gnuplot comes
# from Debian (gnuplot-nox), the JSON reader from tcllib.
plots:
	tclsh scripts/plots.tcl build/signoff/fieref build/signoff/bgr_core doc/plots

datasheet:
	tclsh scripts/datasheet.tcl build/signoff/fieref build/signoff/bgr_core doc/datasheet.md.in doc/datasheet.md

clean:
	rm -rf build

# TEST LOGIC
logic: build/logic/fieref_test.vvp

build/logic/fieref_test.vvp: rtl/fieref_test.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s fieref_test -o $@ $<

# Stock OpenROAD flow of the test logic, then its slack at the slow and fast corners.
# Everything it writes stays in build/flow; about a minute.
flow:
	tclsh scripts/flow.tcl
