SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := ota integrator_core
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl rtl-test layout venv test sim check clean

all: rtl layout venv

# PYTHON
# The benches' measurements, the trim and the model run in a venv of their
# own, because the machine's python3 may lack pytest. Every recipe below finds
# that venv's python3 first on its PATH, so signoff's post scripts use it too.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy pytest klayout

venv: $(PYTHON)

# SEQUENCER
build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer_tb.vvp: tests/rtl/sequencer_tb.sv rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ tests/rtl/sequencer_tb.sv rtl/sequencer.sv

rtl-test: build/rtl/sequencer_tb.vvp
	vvp -n build/rtl/sequencer_tb.vvp

# LAYOUT
# Each script draws one leaf cell and writes build/mag/CELL.mag and
# build/gds/CELL.gds. Magic reports a Tcl error without failing, so the
# outputs are checked.
build/mag/%.mag build/gds/%.gds: layout/%.tcl
	mkdir -p build/mag build/gds
	rm -f build/mag/$*.mag build/gds/$*.gds
	$(MAGIC) $< </dev/null
	test -s build/mag/$*.mag
	test -s build/gds/$*.gds

layout: $(foreach cell,$(LAYOUT_CELLS),build/mag/$(cell).mag) build/extracted/ota_merged.spice

# The sub-channel's benches simulate the OTA from its extraction with the
# fingers of each device merged, which signoff/subchannel.toml names.
build/extracted/ota_merged.spice: build/mag/ota.mag layout/merge_fingers.py $(PYTHON)
	$(SIGNOFF) extract signoff/ota.toml ota
	$(PYTHON) -m layout.merge_fingers build/extracted/ota.spice $@

# TESTS
test: rtl-test $(PYTHON)
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# The proof pulse at typical, through the whole sub-channel and the sequencer,
# and a table of its held samples against their windows' charges.
sim: rtl layout $(PYTHON)
	$(SIGNOFF) sim signoff/subchannel.toml proof --corner tt --out build/sim > build/sim.log || { tail -n 20 build/sim.log; exit 1; }
	$(PYTHON) -m measure.proof --table build/sim/spec/proof/tt

# SIGN-OFF
check: rtl layout $(PYTHON) test
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# CROSSINGS
# Each block's shortest bench at the crossings of process, supply and
# temperature, once before the corners count as closed. CI never runs it.
.PHONY: crossings
crossings: layout
	$(SIGNOFF) run crossings/crossings.toml --out build/crossings -j 4

clean:
	rm -rf build
