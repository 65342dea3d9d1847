# Fumix build and benches

SHELL := /bin/bash
export PDK := ihp-sg13g2

CELLS := mixer cm_ref bias bb_amp detector det_pair det_ref divider comparator pwr_ref
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/fumix.toml
BENCHES := mixer amp detector reading comparator coupler chip receive noise powercheck

.PHONY: all netlist rtl check demo crossings selftest-ff-hot accuracy $(BENCHES)

all: netlist rtl

netlist: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the file itself is checked
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$${HOME}/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "netlist of $* was not written" >&2; rm -f $@; exit 1; }

rtl: build/rtl/sequencer.so

# d_cosim runs the sequencer as a Verilator library. vlnggen names its output after a
# .v source and we have .sv only, so it writes ".so", which is renamed here.
build/rtl/sequencer.so: rtl/sequencer_cosim.sv rtl/sequencer.sv
	@rm -rf build/rtl/vlng && mkdir -p build/rtl/vlng
	cd build/rtl/vlng && ngspice vlnggen ../../../rtl/sequencer_cosim.sv ../../../rtl/sequencer.sv > vlnggen.log 2>&1
	@test -f build/rtl/vlng/.so || { cat build/rtl/vlng/vlnggen.log; echo "the sequencer library was not built" >&2; exit 1; }
	mv build/rtl/vlng/.so $@

$(BENCHES): netlist rtl
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# the whole front end at tt: self-test verdicts, then the receive gain and power
demo: netlist rtl
	signoff sim $(CONFIG) chip receive --corner tt --samples 0

# long runs outside CI, each into its own folder; the README records their results
crossings: netlist rtl
	signoff run tests/cases/crossings.toml

accuracy: netlist
	signoff sim tests/cases/accuracy.toml accuracy --corner tt --out build/accuracy

selftest-ff-hot: netlist rtl
	signoff sim $(CONFIG) chip --corner ff_hot --samples 10 --out build/selftest-ff-hot

# every configuration in signoff/, then what is still open
check: netlist rtl
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending
