# richold_sampler: build, tests and the main simulation

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
export TMPDIR := /tmp
SHELL := /bin/bash

.PHONY: all build rtl gates test pytest signoff sim sweeps sfdr-sweep clean

all: build

build: rtl gates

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

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/sampler.toml

test: build pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the whole circuit at tt, held samples against the input
sim: build
	$(SIGNOFF) sim signoff/sampler.toml function --corner tt

sweeps:
	cd sweeps && for deck in *.sp; do ngspice -b $$deck > $${deck%.sp}.log; done

# SFDR against input frequency over the first Nyquist zone, 5 MS/s, outside CI.
# Every corner runs even when one misses, and the target fails if any run did.
SFDR_CORNERS ?= tt ss_cold
SFDR_BINS ?= 3,7,11,19,23,27,31

sfdr-sweep: build
	@mkdir -p $(BUILD)/sfdr_sweep
	@{ echo "sfdr at bins $(SFDR_BINS) of 64, 5 MS/s, schematic, tree $$(git describe --always --dirty)"; \
	  status=0; \
	  for corner in $(SFDR_CORNERS); do \
	    $(SIGNOFF) sim signoff/sampler.toml sfdr -j 2 --corner $$corner --at fbin=$(SFDR_BINS) \
	      --out $(BUILD)/sfdr_sweep/$$corner || status=1; \
	  done; \
	  exit $$status; } 2>&1 | tee sweeps/sfdr_sweep.log; exit $${PIPESTATUS[0]}

clean:
	rm -rf $(BUILD)
