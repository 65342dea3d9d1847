# Fumix build and benches

SHELL := /bin/bash
export PDK := ihp-sg13g2

CELLS := mixer_diodes bias bb_amp detector det_pair det_ref divider comparator pwr_ref
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SUBCIRCUITS := $(CELLS:%=build/subckt/%.spice)
CONFIG := signoff/fumix.toml
DRAWN := mixer_diodes det_pair
BENCHES := mixer amp detector reading comparator coupler chip receive noise powercheck

.PHONY: all netlist rtl layout wide-space extracted check demo crossings selftest-ff-hot selftest-ss-cold \
  powercheck-mismatch reading-mismatch trip-point accuracy $(BENCHES)

all: netlist rtl

netlist: $(NETLISTS) $(SUBCIRCUITS)

# xschem can exit 0 without writing a netlist, so the file itself is checked
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$${HOME}/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "netlist of $* was not written" >&2; rm -f $@; exit 1; }

# The analog configurations list their drawn cells alone and take the other cells as
# plain subcircuits, so xschem's commented-out .subckt and .ends lines are restored
build/subckt/%.spice: build/xschem/%.spice
	@mkdir -p build/subckt
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $< > $@.tmp
	@test "$$(grep -c '^\.subckt $* ' $@.tmp)" = 1 && test "$$(grep -c '^\.ends$$' $@.tmp)" = 1 \
	  || { echo "subcircuit of $* was not restored" >&2; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

rtl: build/rtl/sequencer.so

# d_cosim runs the sequencer as a Verilator library. Its interface (rtl/sequencer_cosim.cpp)
# keeps each model's Verilator context for the model's life; the shim of ngspice's vlnggen
# frees the context at the end of its setup and leaves the model pointing at it.
VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)
NGSPICE_COSIM_INCLUDE = $(dir $(shell command -v ngspice))../share/ngspice/scripts/src

build/rtl/sequencer.so: rtl/sequencer_cosim.cpp rtl/sequencer_cosim.sv rtl/sequencer.sv
	@rm -rf build/rtl/obj && mkdir -p build/rtl
	@test -f $(NGSPICE_COSIM_INCLUDE)/ngspice/cosim.h || { echo "ngspice's cosim.h is not under $(NGSPICE_COSIM_INCLUDE)" >&2; exit 1; }
	verilator --cc --build -j 1 --Mdir build/rtl/obj --top-module sequencer_cosim -CFLAGS -fpic \
	  rtl/sequencer_cosim.sv rtl/sequencer.sv > build/rtl/verilator.log 2>&1 || { cat build/rtl/verilator.log; exit 1; }
	g++ -shared -fpic -Os -Ibuild/rtl/obj -I$(VERILATOR_ROOT_DIR)/include -I$(VERILATOR_ROOT_DIR)/include/vltstd \
	  -I$(NGSPICE_COSIM_INCLUDE) rtl/sequencer_cosim.cpp build/rtl/obj/Vsequencer_cosim__ALL.a \
	  build/rtl/obj/libverilated.a -pthread -latomic -o $@

# the drawn core, from the kit's PCells through the klayout module of $PYTHON_EXE
layout: $(DRAWN:%=build/layout/%.gds)

$(DRAWN:%=build/layout/%.gds) &: layout/draw.py
	@$${PYTHON_EXE:-false} -c 'import klayout.db' || { echo "PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $$PYTHON_EXE layout/draw.py build/layout

# The kit's KLayout deck, which signoff's drc runs, reports no space between two wide lines
# under its wide-line rules (M1.e, M1.f, Mn.e, Mn.f). layout/wide_space.py checks those rules
# on the drawn cells, then must catch the planted strap fault in a patched copy of draw.py
WIDE_SPACE_FAULT := build/wide-space-fault

wide-space: layout
	$${PYTHON_EXE:?must name a Python with the klayout module} layout/wide_space.py $(DRAWN:%=build/layout/%.gds)
	@rm -rf $(WIDE_SPACE_FAULT) && mkdir -p $(WIDE_SPACE_FAULT)/layout && cp layout/draw.py $(WIDE_SPACE_FAULT)/layout/
	patch -s -d $(WIDE_SPACE_FAULT) -p1 < tests/faults/strap_on_emitter_pad.patch
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $$PYTHON_EXE $(WIDE_SPACE_FAULT)/layout/draw.py $(WIDE_SPACE_FAULT)/gds
	@$$PYTHON_EXE layout/wide_space.py $(DRAWN:%=$(WIDE_SPACE_FAULT)/gds/%.gds) > $(WIDE_SPACE_FAULT)/report.txt; \
	  status=$$?; grep FAIL $(WIDE_SPACE_FAULT)/report.txt; \
	  test $$status = 1 || { echo "the planted strap fault was not caught (wide_space.py exit $$status)" >&2; exit 1; }; \
	  echo "planted fault strap_on_emitter_pad: caught"

# Magic's netlist drops selft=0, so it is put back on every HBT to simulate the same
# devices as the schematic. Dummies, with every terminal on VSS, carry nothing and are
# dropped to save solver time. The count check stops a netlist whose format has moved
extracted: $(DRAWN:%=build/layout/%.extracted.spice)

build/layout/%.extracted.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract -D extracted= --out build/layout/extract-$* --to build/layout/magic signoff/$*.toml $*
	sed -e '/^X[0-9]* VSS VSS VSS VSS npn13g2 /d' -e '/ npn13g2 /s/$$/ selft=0/' build/layout/magic/$*.spice > $@.tmp
	@test "$$(grep -c ' npn13g2 ' $@.tmp)" -gt 0 && test "$$(grep -c ' npn13g2 ' $@.tmp)" = "$$(grep -c ' selft=0$$' $@.tmp)" \
	  || { echo "no HBT of $* took selft=0" >&2; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

$(BENCHES): netlist rtl extracted
	signoff sim $(CONFIG) $@ --corner tt --samples 0

# the whole front end at tt: self-test verdicts, then the receive gain and power
demo: netlist rtl extracted
	signoff sim $(CONFIG) chip receive --corner tt --samples 0

# long runs outside CI, each into its own folder; the README records their results
JOBS ?= 2

crossings: netlist rtl extracted
	signoff run -j $(JOBS) tests/cases/crossings.toml

accuracy: netlist extracted
	signoff sim tests/cases/accuracy.toml accuracy --corner tt -j $(JOBS) --out build/accuracy

selftest-ff-hot: netlist rtl extracted
	signoff sim $(CONFIG) chip --corner ff_hot --samples 10 -j $(JOBS) --out build/selftest-ff-hot

selftest-ss-cold: netlist rtl extracted
	signoff sim $(CONFIG) chip --corner ss_cold --samples 10 -j $(JOBS) --out build/selftest-ss-cold

powercheck-mismatch: netlist rtl extracted
	signoff sim $(CONFIG) powercheck --corner tt --samples 10 -j $(JOBS) --out build/powercheck-mismatch

# 30 samples of the corrected reading where its nominal error is lowest (ff at -40 C)
reading-mismatch: netlist extracted
	signoff run -j $(JOBS) tests/cases/reading_mismatch.toml

trip-point: netlist rtl extracted
	signoff sim tests/cases/trip_point.toml trip_point --corner tt -j $(JOBS) --out build/trip-point

# every configuration in signoff/, then what is still open
check: netlist rtl layout wide-space extracted
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending
