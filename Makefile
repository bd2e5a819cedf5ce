# Nundax build and test

SHELL := /bin/bash
ifndef PDK_ROOT
$(error set PDK_ROOT to the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON := build/venv/bin/python
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)
LOGIC := benches/loop_cosim.sv rtl/nundax_mash.sv
COSIM := build/cosim/nundax_loop_cosim.vvp build/cosim/nundax_loop_cosim_25p6.vvp
COSIM_FLAGS := -Pnundax_loop_cosim.DRIVE_REFERENCE=0 '-Pnundax_loop_cosim.RECORD="logic_outputs.txt"'

.PHONY: all netlists cosim venv test check loop loop-whole logic flow logic-plot model sweeps noise power presets blocks crossings crossing-runs layout layout-plot plots datasheet clean

all: netlists cosim venv layout

# netlist each leaf cell; xschem wants its own settings folder under HOME
netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlists build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlists $<
	@test -s $@

# loop bench logic for ngspice's Icarus co-simulation, at N = 22.4 and at N = 25.6; the decks' sources make
# the reference, and the logic writes every change of its outputs to logic_outputs.txt
cosim: $(COSIM)

build/cosim/nundax_loop_cosim.vvp: $(LOGIC)
	@mkdir -p build/cosim
	iverilog -g2012 -s nundax_loop_cosim $(COSIM_FLAGS) -o $@ $(LOGIC)

build/cosim/nundax_loop_cosim_25p6.vvp: $(LOGIC)
	@mkdir -p build/cosim
	iverilog -g2012 -s nundax_loop_cosim $(COSIM_FLAGS) -Pnundax_loop_cosim.N_INT=25 -Pnundax_loop_cosim.N_FRAC=39322 -o $@ $(LOGIC)

# Python for the tests and the bench scripts
venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt
	@touch $@

test: all
	$(PYTHON) -m pytest -v tests

# the whole sign-off of the IP and the drawn ring's in the background, every test beside them, then their logs
# The IP's sign-off takes its bench runs in the order of its rows, so it runs twelve at once to start the
# loop runs and the own rows' runs beside the first rows' rather than after them.
check: all
	@status=0; start=$$(date +%s); \
	signoff run signoff/ring.toml > build/signoff-ring.log 2>&1 & ring=$$!; \
	NUNDAX_RING_STORE=$(CURDIR)/build/ring_points signoff run signoff/nundax.toml -j 12 > build/signoff-nundax.log 2>&1 & nundax=$$!; \
	$(PYTHON) -m pytest -v --junitxml=build/pytest.xml tests || status=1; \
	wait $$nundax || status=1; cat build/signoff-nundax.log; \
	echo "check: signoff run signoff/nundax.toml took $$(( ($$(date +%s) - start) / 60 )) min"; \
	wait $$ring || status=1; cat build/signoff-ring.log; exit $$status

# the typical closed loop in the two-run form that CI judges, or another corner with CORNER=slow
loop: all
	signoff sim signoff/nundax.toml loop --corner $(CORNER) --out build/loop/$(CORNER)

# the whole closed loop on transistors in one run; takes hours
loop-whole: all
	signoff sim signoff/nundax.toml loop_whole --corner $(CORNER) --out build/loop_whole/$(CORNER)

# logic bench around the analog model, and the reset test
logic: all
	signoff sim signoff/nundax.toml logic --corner tt

# logic through the stock OpenROAD flow at the slow and fast corners, then the gate-level check
flow: venv
	signoff sim signoff/nundax.toml flow --corner tt --out build/flow-run

# picture of the placed and routed logic for the design notes, from a flow run of its own in build/flow
LOGIC_GDS := build/flow/results/ihp-sg13g2/nundax_logic/base/6_final.gds

logic-plot:
	flow/run.sh build/flow
	@mkdir -p doc/plots
	$(LAYOUT_PYTHON) layout/logic_plot.py $(LOGIC_GDS) doc/plots/logic_layout.png

# block fits at one corner, then the loop model with the real logic
model: all
	signoff sim signoff/nundax.toml model --corner $(CORNER) --out build/model/$(CORNER)

# the loop model's fraction sweep over every 1/64 of the range and relock at 20 values of N; no row reads them
sweeps: all
	signoff sim signoff/nundax.toml sweeps --corner $(CORNER) --out build/sweeps/$(CORNER)

# random jitter budget at one corner, an estimate from .noise and the ring's impulse sensitivity
noise: all
	signoff sim signoff/nundax.toml noise --corner $(CORNER)

power: all
	signoff sim signoff/nundax.toml power --corner tt

# loop bench start points from band search and calibration at every corner (generates tests/cases/loop_presets.toml)
presets: all
	for corner in tt slow fast; do signoff sim signoff/nundax.toml presets --corner $$corner --out build/presets/$$corner > build/presets-$$corner.log 2>&1 & done; wait
	$(PYTHON) benches/presets.py --write build/presets

# block benches at every corner, side by side, each in its own folder; no specification row reads them
BLOCKS := pfd bias cp divider
blocks: all
	@mkdir -p build/blocks
	for bench in $(BLOCKS); do signoff sim signoff/nundax.toml $$bench --out build/blocks/$$bench > build/blocks/$$bench.log 2>&1 & done; \
	failed=0; for job in $$(jobs -p); do wait $$job || failed=1; done; \
	for bench in $(BLOCKS); do tail -n 5 build/blocks/$$bench.log; done; \
	exit $$failed

# block benches and the model at the crossed corners, slow at -40 C and fast at 125 C, and the ring also at the fast
# process, 125 C and the low supply and with the passives crossed against the transistors at both supplies (corners
# in benches/crossings.toml), one at a time unless JOBS is raised
CROSSING_BENCHES := bias pfd cp divider ring model
CROSSINGS := slow-cold fast-hot
RING_CROSSINGS := fast-hot-low slow-devices-low slow-devices-high fast-devices-low fast-devices-high
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(bench)/$(crossing))) \
	$(RING_CROSSINGS:%=ring/%)
JOBS ?= 1

crossings: all
	@rm -f build/crossings/*.figures; failed=0; $(MAKE) --no-print-directory -k -j $(JOBS) crossing-runs || failed=1; \
	echo "crossings: figures in build/crossings"; \
	for run in $(CROSSING_RUNS); do \
	  name=$${run/\//-}; \
	  if [ -s build/crossings/$$name.figures ]; then echo "  $$name: done"; else echo "  $$name: FAILED"; failed=1; fi; \
	done; \
	exit $$failed

crossing-runs: $(CROSSING_RUNS:%=crossing/%)

crossing/%: all
	@benches/crossing.sh $(subst /, ,$*)

# ring and phase buffer layouts from the kit's PCells, and their schematics without the wire estimates for LVS; the
# Python must hold the klayout module, which PYTHON_EXE's does, and CI adds it to the project's environment otherwise
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN := ring phase_buffer

layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/lvs/%.spice)

build/gds/%.gds: layout/%.py layout/sheet.py
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/$*.py $@

# picture of the drawn ring for the design notes
layout-plot: build/gds/ring.gds
	@mkdir -p doc/plots
	$(LAYOUT_PYTHON) layout/ring_plot.py $< doc/plots/ring_layout.png

# datasheet plots from a sign-off run's folders, by default this tree's own
RUNS ?= build/signoff/nundax/spec

plots: venv
	$(PYTHON) doc/plots/tuning_curves.py $(RUNS)/ring doc/plots/tuning_curves.png
	$(PYTHON) doc/plots/lock_transient.py $(RUNS)/loop/tt/settle doc/plots/lock_transient.png
	cp $(RUNS)/noise/tt/phase-noise.png doc/plots/phase-noise-tt.png

# datasheet as HTML beside a copy of its plots; any docutils warning fails the build
datasheet: venv
	@mkdir -p build/doc/plots
	cp doc/plots/*.png build/doc/plots/
	build/venv/bin/rst2html5 --halt=warning --report=warning doc/datasheet.rst build/doc/datasheet.html
	@echo "datasheet: build/doc/datasheet.html"

build/lvs/%.spice: build/netlists/%.spice
	@mkdir -p build/lvs
	grep -v -i ' cparasitic ' $< > $@

clean:
	rm -rf build
