PYTHON ?= python3
CELLS := ldd_inbuf ldd_predrv ldd_gdrv ldd_core ldd_bias
NETLISTS := $(CELLS:%=build/schematic/%.spice)

.PHONY: setup all netlists seq stimulus test eye signoff clean

all: setup netlists seq stimulus

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy matplotlib pytest

netlists: $(NETLISTS)

# xschem exits with no netlist when HOME has no .xschem folder
build/schematic/%.spice: cells/%.sch xschemrc
	@mkdir -p build/schematic $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc -o build/schematic --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@

seq: build/seq/ldd_seq.vvp

build/seq/ldd_seq.vvp: rtl/ldd_seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o $@ $<

stimulus: build/stimulus/.done

build/stimulus/.done: $(wildcard ldd/*.py)
	$(PYTHON) -m ldd.stimulus build/stimulus
	@touch $@

test: all
	$(PYTHON) -m pytest -q

eye: all
	signoff sim signoff/ldd.toml eye --corner tt --samples 0
	@mkdir -p doc/figures
	$(PYTHON) -m ldd.plot eye build/signoff/ldd.sim.eye/spec/eye/tt doc/figures/eye_tt.png

signoff: all
	signoff run signoff/ldd.toml

clean:
	rm -rf build
