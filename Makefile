PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl rtl-test test sim check clean

all: rtl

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

# TESTS
test: rtl-test
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# The proof pulse at typical, through the whole sub-channel and the sequencer.
sim: rtl
	$(SIGNOFF) sim signoff/subchannel.toml proof --corner tt

# SIGN-OFF
check: rtl test
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
