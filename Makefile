# Ninlatch build and checks

SIGNOFF ?= signoff
CONFIG := signoff/ninlatch.toml
CORNER ?= tt

STIMULI := tests/cases/pulse_train.spice tests/cases/hold_pulse.spice tests/cases/phase_train.spice tests/cases/edge_pulse.spice tests/cases/late_pulse.spice

.PHONY: all rtl model stimuli layout plots lint pytest test pulse noise logic flow phase phase-fine voltage-path revision revision-channel mismatch held-code crossings model-params contributors linearity calspread falseflags sweep-plots signoff clean

all: rtl model stimuli

# CALIBRATION ENGINE FOR D_COSIM
rtl: build/cal_fsm

build/cal_fsm: rtl/cal_fsm.sv benches/cal_fsm_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ benches/cal_fsm_cosim.sv rtl/cal_fsm.sv

# REAL-NUMBER MODEL
model: build/tb_channel

build/tb_channel: model/tb_channel.sv model/ninlatch_model.sv rtl/cal_fsm.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# LAYOUT
# Each script runs in build/layout and writes BLOCK.gds there. helpers.tcl holds the drawing procedures that the scripts source.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/helpers.tcl,$(wildcard layout/*.tcl)))

layout: $(LAYOUTS)

# The one-level core drawn outside the channel (see the revision targets below).
REVISION_LAYOUTS := build/revision/delay_line.gds build/revision/path_mirrors.gds

build/layout/%.gds: layout/%.tcl layout/helpers.tcl
	mkdir -p build/layout
	cd build/layout && rm -f $*.gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	test -s $@

# The PNGs in doc/layout are written from these layouts by KLayout.
plots: layout $(REVISION_LAYOUTS)
	klayout -zz -r layout/plot_layouts.py -rd gds=build/layout -rd out=doc/layout
	klayout -zz -r layout/plot_layouts.py -rd gds=build/revision -rd out=doc/layout/revision -rd blocks=delay_line,path_mirrors

# GENERATED STIMULI
stimuli: $(STIMULI)

$(STIMULI) &: benches/make_stimulus.py
	python3 benches/make_stimulus.py tests/cases

# CHECKS
lint:
	verilator --lint-only -Wall rtl/cal_fsm.sv

pytest:
	python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --quiet pytest

test: rtl model lint pytest
	python3 -m pytest -q tests
	mkdir -p build/stimuli
	python3 benches/make_stimulus.py build/stimuli
	for f in $(STIMULI); do cmp $$f build/stimuli/$$(basename $$f) || exit 1; done

# RUNS
# signoff simulates the extracted layouts of the drawn blocks, so every target that
# runs a bench with one of them needs the layouts built first.
pulse: rtl stimuli layout
	$(SIGNOFF) sim $(CONFIG) pulse --corner $(CORNER)

noise: layout
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CORNER)

logic:
	python3 benches/logic.py build/logic

flow:
	python3 flow/flow.py build/flow

# SWEEPS OUTSIDE CI
# Each writes its runs under build/sweeps; the README records the figures.
SWEEPS := sweeps/sweeps.toml
CROSSINGS := ss_cold_rcnom ff_hot_1v62 ss_cold_rclow ff_hot_rchigh
BLOCK_BENCHES := comparator sample_hold buffer buffer_settle delay mirror core noise trip hold
# The late bench runs the whole channel: its trim code, CAL_SAT and one capture.
CROSSING_BENCHES := $(BLOCK_BENCHES) late

# The phase sweep makes twelve runs, both rotations of the delay line for two
# amplitudes at three corners, PHASE_JOBS at a time.
PHASE_JOBS ?= 6

phase: rtl stimuli layout
	python3 sweeps/phase.py coarse --jobs $(PHASE_JOBS)

# Reads the results of make phase and reruns around each worst phase.
phase-fine: rtl layout
	python3 sweeps/phase.py fine --jobs $(PHASE_JOBS)

# The voltage path's error stage by stage, for a peak on a sampling instant.
voltage-path: stimuli layout
	mkdir -p build/sweeps
	$(SIGNOFF) sim $(SWEEPS) voltage_path --corner tt,ss_cold,ff_hot --at amp=0.15,0.4 -j 6 --out build/sweeps/voltage_path > build/sweeps/voltage_path.log 2>&1; status=$$?; cat build/sweeps/voltage_path.log; exit $$status

# The core with one readout level, drawn but not yet in the channel. Its layouts
# are built into build/revision. revision signs off its two drawn blocks and runs
# the core benches on their extracted netlists at three corners; revision-channel
# runs the pulse bench at three corners and the model bench at tt on it.
build/revision/%.gds: sweeps/revision/layout/%.tcl layout/helpers.tcl
	mkdir -p build/revision
	cd build/revision && rm -f $*.gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../sweeps/revision/layout/$*.tcl </dev/null
	test -s $@

revision: layout $(REVISION_LAYOUTS)
	mkdir -p build/sweeps
	{ $(SIGNOFF) run sweeps/revision/delay_line.toml && \
	  $(SIGNOFF) run sweeps/revision/path_mirrors.toml && \
	  $(SIGNOFF) sim sweeps/revision.toml core trip delay mirror noise --corner tt,ss_cold,ff_hot -j 6 --out build/sweeps/revision; } \
	  > build/sweeps/revision.log 2>&1; status=$$?; cat build/sweeps/revision.log; exit $$status

revision-channel: rtl stimuli layout $(REVISION_LAYOUTS)
	mkdir -p build/sweeps
	{ $(SIGNOFF) sim sweeps/revision.toml pulse --corner tt,ss_cold,ff_hot -j 3 --out build/sweeps/revision_pulse && \
	  $(SIGNOFF) sim sweeps/revision.toml model --corner tt --out build/sweeps/revision_model; } \
	  > build/sweeps/revision_channel.log 2>&1; status=$$?; cat build/sweeps/revision_channel.log; exit $$status

mismatch: rtl stimuli layout
	mkdir -p build/sweeps
	$(SIGNOFF) sim $(SWEEPS) pulse --corner tt --samples 8 -j 4 --out build/sweeps/mismatch > build/sweeps/mismatch.log 2>&1; status=$$?; cat build/sweeps/mismatch.log; exit $$status

# The trim held across supply and temperature: a typical die trimmed at -40 C and
# 1.62 V and at 27 C and 1.8 V, each code then held at 85 C (1.98 V and 1.8 V).
held-code: rtl stimuli layout
	mkdir -p build/sweeps
	{ $(SIGNOFF) sim $(CONFIG) late --corner tt --at temp=-40 --at vdd=1.62 --out build/sweeps/held_trim_cold && \
	  $(SIGNOFF) sim $(CONFIG) late --corner tt --out build/sweeps/held_trim_typical; } > build/sweeps/held_code.log 2>&1; \
	status=$$?; cat build/sweeps/held_code.log; [ $$status = 0 ] || exit $$status; \
	cold=$$(sed -n 's/^late tt temp=-40.0 vdd=1.62:.* code=\([0-9]*\),.*/\1/p' build/sweeps/held_code.log); \
	typical=$$(sed -n 's/^late tt:.* code=\([0-9]*\),.*/\1/p' build/sweeps/held_code.log); \
	[ -n "$$cold" ] && [ -n "$$typical" ] || { echo "held-code: no trim code in build/sweeps/held_code.log"; exit 1; }; \
	{ $(SIGNOFF) sim $(SWEEPS) held_code --corner tt --at code=$$cold --at temp=85 --at vdd=1.98 --out build/sweeps/held_hot && \
	  $(SIGNOFF) sim $(SWEEPS) held_code --corner tt --at code=$$typical --at temp=85 --out build/sweeps/held_warm; } > build/sweeps/held_runs.log 2>&1; \
	status=$$?; cat build/sweeps/held_runs.log; exit $$status

crossings: rtl stimuli layout
	mkdir -p build/sweeps
	status=0; pids=""; \
	for c in $(CROSSINGS); do \
	  $(SIGNOFF) sim $(SWEEPS) $(CROSSING_BENCHES) --corner $$c -j 2 --out build/sweeps/crossing_$$c > build/sweeps/crossing_$$c.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for p in $$pids; do wait $$p || status=1; done; \
	cat build/sweeps/crossing_*.log; exit $$status

# MODEL SWEEPS
# Each runs the model testbench with the parameters of sweeps/model.toml and writes
# build/sweeps/TARGET.csv; TARGET.log keeps what it printed.
# The model's parameters come from block runs on the extracted layouts.
linearity calspread falseflags: model layout
	mkdir -p build/sweeps
	python3 sweeps/$@.py > build/sweeps/$@.log 2>&1; status=$$?; cat build/sweeps/$@.log; exit $$status

# The PNGs in doc/plots are written from the sweeps' results.
sweep-plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 doc/plots.py

# Offset contributors by sensitivity at tt; writes build/contributors/contributors_tt.md.
contributors: layout
	python3 sweeps/contributors.py --corner tt

model-params: layout
	mkdir -p build/sweeps
	$(SIGNOFF) sim sweeps/model.toml model_params --corner tt --samples 8 --out build/sweeps/model_params > build/sweeps/model_params.log 2>&1; status=$$?; cat build/sweeps/model_params.log; exit $$status

signoff: rtl stimuli layout
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
