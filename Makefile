# richold_sampler: build, tests and the main simulation

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
export TMPDIR := /tmp

.PHONY: all build rtl gates layout rules picture test pytest signoff sim sweeps clean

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

clean:
	rm -rf $(BUILD)
