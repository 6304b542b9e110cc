# fieref build and check

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bgr_core bgr_amp bgr_bias bgr_start ls_up tmux tbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists logic top test unit signoff plots crossings clean

all: netlists logic top

# LEAF NETLISTS
# xschem exits 1 without a netlist where HOME has no .xschem folder, so make it first.
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; exit 1; }

# TYPICAL TOP BENCH
top: netlists logic
	signoff sim signoff/fieref.toml top --corner tt --samples 0

# CHECKS
# The measurement and logic tests first, then signoff whole on every configuration.
test: netlists logic unit signoff

unit:
	tclsh tests/measure_test.tcl
	tclsh tests/logic_test.tcl
	tclsh scripts/logic_bench.tcl

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

# CROSSINGS
# Each block's shortest bench at the crossing corners of crossings/fieref.toml, once before
# the corners count as closed; not part of the test target. About 100 minutes, two
# ngspice at once.
crossings: netlists logic
	tclsh scripts/crossings.tcl

# DATASHEET PLOTS
# From the records of the last whole signoff run; gnuplot comes from Debian (gnuplot-nox).
plots:
	tclsh scripts/plots.tcl build/signoff/fieref doc/plots

clean:
	rm -rf build

# TEST LOGIC
logic: build/logic/fieref_test.vvp

build/logic/fieref_test.vvp: rtl/fieref_test.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s fieref_test -o $@ $<
