# richold_sampler: build, tests and the main simulation

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
export TMPDIR := /tmp
SHELL := /bin/bash

.PHONY: all build rtl gates layout rules picture plot-runs plots test pytest signoff sim sweeps sfdr-sweep crossings seeds diagnostics flow logic clean

all: build

build: rtl gates layout

rtl: $(BUILD)/phase_gen.vvp

gates: $(BUILD)/phase_gen_gates.spice

$(BUILD)/phase_gen.vvp: rtl/phase_gen.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

$(BUILD)/phase_gen_gates.json: rtl/phase_gen.sv scripts/synth_phase_gen.tcl
	mkdir -p $(BUILD)
	yosys -q -c scripts/synth_phase_gen.tcl

$(BUILD)/phase_gen_gates.spice: $(BUILD)/phase_gen_gates.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $@

# the drawn OTA core; the PCells load only in klayout itself, with the kit on KLAYOUT_PATH
layout: $(BUILD)/gds/ota.gds

$(BUILD)/gds/ota.gds: layout/ota.py
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=$@ -r layout/ota.py

# latch-up tie distance and wide-line spacing, measured apart from the kit's deck
rules: $(BUILD)/gds/ota.gds
	$(PYTHON) layout/rules.py $<

# picture of the drawn core for the docs, committed with this target's script
picture: $(BUILD)/gds/ota.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/ota_layout.png

# Datasheet plots. plot-runs makes settle, sfdr and loops at one corner, 5 MS/s,
# and notes the tree they ran on. The PLOTS_ folders may instead name the runs of
# a whole sign-off run (build/signoff/sampler/spec/BENCH/CORNER_slow_0), and
# PLOTS_MODEL a run folder of the model bench at the same corner, for its step.
PLOTS_RUNS ?= $(BUILD)/plots_runs
PLOTS_CORNER ?= tt
PLOTS_SETTLE ?= $(PLOTS_RUNS)/settle/spec/settle/$(PLOTS_CORNER)_slow_0.0
PLOTS_SFDR ?= $(PLOTS_RUNS)/sfdr/spec/sfdr/$(PLOTS_CORNER)_slow_0.0
PLOTS_LOOPS ?= $(PLOTS_RUNS)/loops/spec/loops/$(PLOTS_CORNER)_slow_0.0
PLOTS_SWEEP ?= sweeps/sfdr_sweep.log
PLOTS_MODEL ?=
PLOTS_RUN ?=

plot-runs: build
	rm -rf $(PLOTS_RUNS) && mkdir -p $(PLOTS_RUNS)
	echo "commit $$(git describe --always --dirty)" > $(PLOTS_RUNS)/tree
	printf '%s\n' settle sfdr loops | \
	  xargs -P 2 -I BENCH sh -c '$(SIGNOFF) sim signoff/sampler.toml BENCH --corner $(PLOTS_CORNER) -j 1 --at slow=0 --out $(PLOTS_RUNS)/BENCH > $(PLOTS_RUNS)/BENCH.txt 2>&1'

# PLOTS_RUN names the run in every figure; without it the tree noted by plot-runs
plots:
	@run="$(PLOTS_RUN)"; [ -n "$$run" ] || run=$$(cat $(PLOTS_RUNS)/tree) || exit 1; \
	  set -x; $(PYTHON) scripts/plots.py --run "$$run" --settle $(PLOTS_SETTLE) $(if $(PLOTS_MODEL),--model $(PLOTS_MODEL)) \
	    --sfdr $(PLOTS_SFDR) --loops $(PLOTS_LOOPS) --sweep $(PLOTS_SWEEP) --out doc

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn core first, so the whole sampler's verdict is the last one printed
signoff: build
	$(SIGNOFF) run signoff/ota.toml
	$(SIGNOFF) run signoff/sampler.toml

test: build pytest rules signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the whole circuit at tt, held samples against the input
sim: build
	$(SIGNOFF) sim signoff/sampler.toml function --corner tt

# phase generator testbench around the model and the reset test, in Icarus
logic:
	SIGNOFF_DIR=$(BUILD)/logic bash tb/run.sh

sweeps:
	cd sweeps && for deck in *.sp; do ngspice -b $$deck > $${deck%.sp}.log; done

# SFDR against input frequency over the first Nyquist zone, 5 and 10 MS/s, outside CI.
# Every corner runs even when one misses, and the target fails if any run did.
SFDR_CORNERS ?= tt ss_cold
SFDR_BINS ?= 3,7,11,19,23,27,31
# SFDR_FLAGS=--schematic runs the schematic in place of the extracted core
SFDR_FLAGS ?=
SFDR_JOBS ?= 2
# taken before the log is rewritten, which would mark the tree dirty
TREE := $(shell git describe --always --dirty)

sfdr-sweep: build
	@mkdir -p $(BUILD)/sfdr_sweep
	@{ echo "sfdr at bins $(SFDR_BINS) of 64, 5 MS/s (fast = 0) and 10 MS/s (fast = 1), $(if $(findstring --schematic,$(SFDR_FLAGS)),schematic,core as drawn and extracted), tree $(TREE)"; \
	  status=0; \
	  for corner in $(SFDR_CORNERS); do \
	    $(SIGNOFF) sim signoff/sampler.toml sfdr -j $(SFDR_JOBS) $(SFDR_FLAGS) --corner $$corner --at slow=0 --at fast=0,1 --at fbin=$(SFDR_BINS) \
	      --out $(BUILD)/sfdr_sweep/$$corner || status=1; \
	  done; \
	  exit $$status; } 2>&1 | tee sweeps/sfdr_sweep.log; exit $${PIPESTATUS[0]}

# Crossings of the ranges, outside CI: the shortest bench of each block at every
# corner of sweeps/crossings.toml in each range, two runs at a time. A run that fails or misses
# a row still lets the others finish, and then fails the target.
# CROSSINGS_FLAGS=--schematic runs them before the core is drawn
CROSSINGS_FLAGS ?=
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' sweeps/crossings.toml)

crossings: build
	rm -rf $(BUILD)/crossings && mkdir -p $(BUILD)/crossings
	printf '%s\n' $(foreach corner,$(CROSSINGS),"loops $(corner) 0 0" "loops $(corner) 1 0" "loops $(corner) 0 1" "function $(corner) 0 0" "function $(corner) 0 1") | \
	  xargs -P 2 -L 1 sh -c '$(SIGNOFF) sim -j 1 --samples 0 $(CROSSINGS_FLAGS) --out $(BUILD)/crossings/$$0.$$1.$$2.$$3 sweeps/crossings.toml $$0 --corner $$1 --at slow=$$2 --at fast=$$3 > $(BUILD)/crossings/$$0.$$1.$$2.$$3.txt 2>&1'; \
	  status=$$?; cat $(BUILD)/crossings/*.txt | grep -v '^Not a sign-off' > $(BUILD)/crossings.txt; \
	  echo 'rows not met:'; grep '^row' $(BUILD)/crossings.txt | grep -v ', met ' || true; exit $$status

# the ten mismatch seeds of function at three corners, and at tt in the fast range, outside CI
seeds: build
	$(SIGNOFF) sim -j 2 --samples 10 --out $(BUILD)/seeds signoff/sampler.toml function --corner tt,ss_cold,ff_hot --at slow=0
	$(SIGNOFF) sim -j 2 --samples 10 --out $(BUILD)/seeds_fast signoff/sampler.toml function --corner tt --at slow=0 --at fast=1

# OTA devices on the schematic, outside CI: every corner, then the VICM and
# input common-mode ends at ff_hot and ss_cold, in the three ranges
diagnostics: build
	$(SIGNOFF) sim sweeps/diagnostics.toml diag_devices --schematic -j 2 --corner tt,ss_cold,ss_hot,ff_hot --at slow=0,1 --at fast=0 --out $(BUILD)/diagnostics/corners
	$(SIGNOFF) sim sweeps/diagnostics.toml diag_devices --schematic -j 2 --corner ff_hot,ss_cold --at slow=0,1 --at fast=0 --at vicm=0.25,0.32 --at vincm=0.55,0.65 --out $(BUILD)/diagnostics/crossings
	$(SIGNOFF) sim sweeps/diagnostics.toml diag_devices --schematic -j 2 --corner tt,ss_cold,ss_hot,ff_hot --at slow=0 --at fast=1 --out $(BUILD)/diagnostics/corners_fast
	$(SIGNOFF) sim sweeps/diagnostics.toml diag_devices --schematic -j 2 --corner ff_hot,ss_cold --at slow=0 --at fast=1 --at vicm=0.25,0.32 --at vincm=0.55,0.65 --out $(BUILD)/diagnostics/crossings_fast

# the phase generator through the stock OpenROAD flow to detailed routing, into
# build/flow; outside make test, since the sign-off run calls it as its flow bench
flow:
	env -u SIGNOFF_DIR bash flow/run.sh

clean:
	rm -rf $(BUILD)
