PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
JOBS ?= 2
CELLS := ldd_inbuf ldd_predrv ldd_gdrv ldd_core ldd_bias
NETLISTS := $(CELLS:%=build/schematic/%.spice)

.PHONY: setup all netlists seq flow stimulus layout layout-plot saves model export test eye signoff datasheet \
	crossings mismatch-worst mismatch-sigma bias-margins startup clean

all: setup netlists seq flow stimulus layout saves model

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy matplotlib pytest docutils

netlists: $(NETLISTS)

# xschem exits with no netlist when HOME has no .xschem folder
build/schematic/%.spice: cells/%.sch xschemrc
	@mkdir -p build/schematic $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschemrc -o build/schematic --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@

SEQ_RTL := $(wildcard rtl/*.sv)
SEQ_BENCHES := build/seq/seq_bench.vvp build/seq/seq_reset.vvp

seq: build/seq/ldd_seq.vvp $(SEQ_BENCHES)

build/seq/ldd_seq.vvp: $(SEQ_RTL)
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o $@ -s ldd_seq $(SEQ_RTL)

# signoff compiles the same sources again in its own folder, so these only catch errors early
$(SEQ_BENCHES): build/seq/%.vvp: benches/seq/%.sv $(SEQ_RTL)
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o $@ -s $* $< $(SEQ_RTL)

stimulus: build/stimulus/.done

build/stimulus/.done: $(wildcard ldd/*.py)
	$(PYTHON) -m ldd.stimulus build/stimulus
	@touch $@

model: build/model/ldd_model.osdi

build/model/ldd_model.osdi: model/ldd_model.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@

layout: build/layout/ldd_core.gds build/layout/ldd_core.spice

# Magic keeps going after a Tcl error, so the GDS, written last, is the sign of a whole run
build/layout/ldd_core.gds: layout/ldd_core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ldd_core.tcl > magic.log 2>&1 < /dev/null
	@test -s $@

build/layout/ldd_core.spice: build/layout/ldd_core.gds layout/extract.tcl
	@mkdir -p build/layout/extract
	rm -f $@ build/layout/extract/ldd_core_merged.spice
	cd build/layout/extract && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/extract.tcl > magic.log 2>&1 < /dev/null
	@test -s $@

layout-plot: build/layout/ldd_core.gds
	@mkdir -p doc/figures
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/ldd_core.gds doc/figures/ldd_core_layout.png

saves: build/saves/nodes.spice build/saves/pdown/nodes.spice

# the nodes that the benches write, from the same netlists that signoff simulates
build/saves/nodes.spice: $(NETLISTS) spice/ldd_top.spice spice/ldd_seq_cosim.spice benches/board.spice \
		benches/fixture.spice ldd/saves.py ldd/netlist.py ldd/names.py signoff/ldd.toml
	$(PYTHON) -m ldd.saves --config signoff/ldd.toml build/saves $(NETLISTS) spice/ldd_top.spice spice/ldd_seq_cosim.spice benches/board.spice benches/fixture.spice

# the pdown bench runs the routed sequencer, whose kit cells need a list of their own
build/saves/pdown/nodes.spice: $(NETLISTS) spice/ldd_top.spice build/flow/ldd_seq.spice benches/board.spice \
		benches/fixture.spice ldd/saves.py ldd/netlist.py ldd/names.py signoff/ldd.toml
	$(PYTHON) -m ldd.saves --config signoff/ldd.toml build/saves/pdown $(NETLISTS) spice/ldd_top.spice \
		build/flow/ldd_seq.spice benches/board.spice benches/fixture.spice

# the routed sequencer, cells by their kit names and the extracted capacitance of each net
flow: build/flow/ldd_seq.spice

build/flow/ldd_seq.spice: $(wildcard rtl/*.sv) flow/run.sh flow/config.mk flow/ldd_seq.sdc flow/post_cts.tcl \
		ldd/routed.py
	flow/run.sh build/flow
	$(PYTHON) -m ldd.routed build/flow/ldd_seq.cdl build/flow/ldd_seq.spef $@

# the macro for other decks: ldd_core as extracted, the other leaves as schematics
EXPORT_NETLISTS := spice/ldd_top.spice $(filter-out build/schematic/ldd_core.spice,$(NETLISTS)) \
	build/layout/ldd_core.spice spice/ldd_seq_cosim.spice

export: build/export/ldd_macro.spice

build/export/ldd_macro.spice: $(EXPORT_NETLISTS) build/seq/ldd_seq.vvp ldd/export.py ldd/saves.py ldd/netlist.py
	$(PYTHON) -m ldd.export $@ $(EXPORT_NETLISTS)

test: all
	$(PYTHON) -m pytest -q

eye: all
	signoff sim signoff/ldd.toml eye --corner tt --samples 0
	$(PYTHON) -m ldd.plot eye build/signoff/ldd.sim.eye/spec/eye/tt build/eye_tt.png

# the datasheet's table and curves, from the last whole run of signoff/ldd.toml
datasheet: layout-plot
	$(PYTHON) -m ldd.datasheet --run build/signoff/ldd --config signoff/ldd.toml --figures doc/figures \
		--table doc/characteristics.rst --modulation doc/modulation_current.rst --commit "$(COMMIT)"

CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs even when one fails, and the target fails if any did
signoff: all
	@status=0; for configuration in $(CONFIGURATIONS); do \
		signoff run $$configuration || status=1; \
	done; exit $$status

# crossed corners, and mismatch at the locked corners where the stress rows are worst, outside CI
# A sweep with a miss still leaves its figures, so signoff's exit status is left to the table,
# which lists every miss and fails on a figure that is missing.
CROSSINGS := x1,x2,x3,x4,x5,x6
WORST_CORNERS := ss_hot,ff_hot
WORST_SAMPLES := 6
COMMIT = $(shell git describe --always --dirty)

crossings: all
	@mkdir -p build/sweeps
	-signoff sim sweeps/crossings.toml eye wake pdown --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
		--out build/sweeps/crossings 2>&1 | tee build/sweeps/crossings.log
	$(PYTHON) -m ldd.sweep_table --config sweeps/crossings.toml --run build/sweeps/crossings \
		--log build/sweeps/crossings.log \
		--corners $(CROSSINGS) --command "make crossings" --commit "$(COMMIT)" \
		--title "Crossed corners" --output doc/crossings.rst

mismatch-worst: all
	@mkdir -p build/sweeps
	-signoff sim sweeps/mismatch_worst.toml eye wake pdown --corner $(WORST_CORNERS) \
		--samples $(WORST_SAMPLES) -j $(JOBS) --out build/sweeps/mismatch_worst 2>&1 \
		| tee build/sweeps/mismatch_worst.log
	$(PYTHON) -m ldd.sweep_table --config sweeps/mismatch_worst.toml --run build/sweeps/mismatch_worst \
		--log build/sweeps/mismatch_worst.log \
		--corners $(WORST_CORNERS) --samples $(WORST_SAMPLES) --command "make mismatch-worst" \
		--commit "$(COMMIT)" --title "Mismatch at the worst corners" --output doc/mismatch_worst.rst

LOCKED_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
SIGMA_SAMPLES := 30

# modulation current at code 10 over 30 fixed-seed mismatch samples at tt
# The settled swing is 100 ohm times this current, so its sigma over its mean is the swing's.
mismatch-sigma: all
	@mkdir -p build/sweeps
	-signoff sim sweeps/mismatch_sigma.toml imod --corner tt --samples $(SIGMA_SAMPLES) -j $(JOBS) \
		--out build/sweeps/mismatch_sigma 2>&1 | tee build/sweeps/mismatch_sigma.log
	$(PYTHON) -m ldd.spread_table --run build/sweeps/mismatch_sigma/spec/imod --corner tt --samples $(SIGMA_SAMPLES) \
		--figure current_code10_ma --unit mA --command "make mismatch-sigma" --commit "$(COMMIT)" \
		--title "Mismatch spread of the modulation current" \
		--note "The settled differential swing is 100 ohm times the current at code 10." \
		--output doc/mismatch_sigma.rst

# saturation margins of ldd_bias at every locked corner, from its schematic
bias-margins: all
	@mkdir -p build/sweeps
	signoff sim sweeps/bias_margins.toml bias_margins --corner $(LOCKED_CORNERS) --samples 0 --schematic \
		--out build/sweeps/bias_margins 2>&1 | tee build/sweeps/bias_margins.log
	$(PYTHON) -m ldd.margin_table --run build/sweeps/bias_margins/spec/bias_margins --corners $(LOCKED_CORNERS) \
		--command "make bias-margins" --commit "$(COMMIT)" --output doc/bias_margins.rst

# the first burst after supply-up, at the corner where the reference's gate line settles slowest
startup: all
	signoff sim sweeps/startup.toml startup --corner ss_hot --samples 0 --out build/sweeps/startup

clean:
	rm -rf build
