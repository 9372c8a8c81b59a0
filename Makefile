# Ninlatch build and checks

SIGNOFF ?= signoff
CONFIG := signoff/ninlatch.toml
CORNER ?= tt

STIMULI := tests/cases/pulse_train.spice tests/cases/hold_pulse.spice

.PHONY: all rtl stimuli lint pytest test pulse noise signoff clean

all: rtl stimuli

# CALIBRATION ENGINE FOR D_COSIM
rtl: build/cal_fsm

build/cal_fsm: rtl/cal_fsm.sv benches/cal_fsm_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ benches/cal_fsm_cosim.sv rtl/cal_fsm.sv

# GENERATED STIMULI
stimuli: $(STIMULI)

$(STIMULI) &: benches/make_stimulus.py
	python3 benches/make_stimulus.py tests/cases

# CHECKS
lint:
	verilator --lint-only -Wall rtl/cal_fsm.sv

pytest:
	python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --quiet pytest

test: rtl lint pytest
	python3 -m pytest -q tests
	mkdir -p build/stimuli
	python3 benches/make_stimulus.py build/stimuli
	for f in $(STIMULI); do cmp $$f build/stimuli/$$(basename $$f) || exit 1; done

# RUNS
pulse: rtl
	$(SIGNOFF) sim $(CONFIG) pulse --corner $(CORNER)

noise:
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CORNER)

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
