# tamseg build and test

PYTHON_SYS ?= python3
VENV := .venv
PY := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS := clock_buffer retimer tap_select pulse_generator driver_bias output_stage pullup_bias replica strongarm pad_esd decap
CELL_SOURCE ?= cells
CELL_BUILD ?= build/cells
CELL_NETLISTS := $(CELLS:%=$(CELL_BUILD)/%.spice)

.PHONY: all venv cells channel pytest test lane signoff clean

all: venv cells layout extracted

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# xschem leaf cells to SPICE subcircuits
# xschem exits 0 and prints nothing when it cannot find a symbol. It only says so in its log and
# leaves a comment in place of the device, so both are searched, and a log that is missing fails.
cells: $(CELL_NETLISTS)
$(CELL_BUILD)/%.spice: $(CELL_SOURCE)/%.sch
	@mkdir -p $(CELL_BUILD) $(HOME)/.xschem
	@rm -f $@ $(CELL_BUILD)/$*.log
	xschem -n -s -q -x -l $(abspath $(CELL_BUILD))/$*.log --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(CELL_BUILD)) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
	@grep -i -e 'symbol not found' -e 'is missing' $(CELL_BUILD)/$*.log $@; test $$? -eq 1 \
	    || { echo "netlist of $* has unresolved symbols"; rm -f $@; exit 1; }

# channel model, regenerated from its per-unit-length values
channel: venv
	$(PY) -m channel.gen_channel --write channel/channel.spice --plot doc/channel_loss.png

# The lane at the typical corner, and the far-end eye of that run. The eye is drawn even when a
# row misses, as long as the run left its waveform, and make then fails with signoff's status.
# signoff prints a bench's output only when it ends, so the bench's progress file is followed
# until signoff exits.
LANE_OUT ?= build/signoff/lane
LANE_PROGRESS := $(LANE_OUT)/spec/lane/typical/progress.log
lane: all
	@rm -f $(LANE_PROGRESS); status=0; \
	signoff sim signoff/tamseg.toml lane --corner typical --out $(LANE_OUT) & sim=$$!; \
	tail -F -n +1 --pid=$$sim $(LANE_PROGRESS) 2>/dev/null & \
	wait $$sim || status=$$?; wait; \
	if test -f $(LANE_OUT)/spec/lane/typical/lane.txt; then \
	    $(PY) benches/plot_eye.py $(LANE_OUT)/spec/lane/typical/lane.txt $(LANE_OUT)/eye_typical.png \
	        --title "far-end eye, typical" || status=1; \
	else echo "no lane waveform in $(LANE_OUT)/spec/lane/typical, so no eye"; status=1; fi; \
	exit $$status

# The lane at slow with the IP's supply through bond wires and the decap cell, followed as lane is
LANE_SUPPLY_OUT ?= build/signoff/lane_supply
LANE_SUPPLY_PROGRESS := $(LANE_SUPPLY_OUT)/spec/lane_supply/slow/progress.log
.PHONY: lane-supply
lane-supply: all
	@rm -f $(LANE_SUPPLY_PROGRESS); status=0; \
	signoff sim signoff/tamseg.toml lane_supply --corner slow --out $(LANE_SUPPLY_OUT) & sim=$$!; \
	tail -F -n +1 --pid=$$sim $(LANE_SUPPLY_PROGRESS) 2>/dev/null & \
	wait $$sim || status=$$?; wait; exit $$status

pytest: all
	$(PY) -m pytest -q tests tb

# both configurations run whole, and make fails if either does
CONFIGS := output_stage tamseg
signoff: all
	@status=0; for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

# What CI runs. The lane's configuration starts at once on every core, because its slow lane
# bench is the longest run. The drawn stage's configuration (on two cores) and pytest run beside
# it in the background of this recipe, not as make jobs, so that no job flags reach the tools.
test: all
	@mkdir -p build
	@( $(PY) -m pytest -q tests tb > build/pytest.log 2>&1; echo $$? > build/pytest.status ) & \
	( signoff run -j 2 signoff/output_stage.toml > build/output_stage.log 2>&1; \
	    echo $$? > build/output_stage.status ) & \
	status=0; signoff run signoff/tamseg.toml || status=1; wait; \
	echo "== signoff output_stage"; cat build/output_stage.log; \
	echo "== pytest"; cat build/pytest.log; \
	test "$$(cat build/output_stage.status)" = 0 || status=1; \
	test "$$(cat build/pytest.status)" = 0 || status=1; \
	exit $$status

clean:
	rm -rf build

# tamseg_ctrl: cocotb cases and reset test, the bench's own tests, a quick synthesis, the training trace
.PHONY: logic logic-pytest logic-synth training-trace bathtub eyes

logic: venv
	$(PY) -m tb.logic_bench

logic-pytest: venv
	$(PY) -m pytest -q tb

logic-synth:
	@mkdir -p build/work/logic
	yosys -q -l build/work/logic/synth.log -p 'read_slang rtl/*.sv; synth -top tamseg_ctrl; stat'

training-trace: venv
	$(PY) -m tb.plot_trace --characterisation tests/cases/characterisation_typical.json --out doc/training_trace.png

bathtub: venv
	$(PY) benches/plot_bathtub.py tests/cases/characterisation_typical.json --pre 0 --post 4 --out doc/bathtub.png

# retimer word launch window at the three corners, two runs at a time, into doc/retimer_window.csv
.PHONY: retimer-window
retimer-window: venv cells
	$(PY) benches/retimer_window.py --jobs 2

# The pull-up loop with tamseg_ctrl in it at typical, vdrv held 130 mV above its running value,
# into doc/pullup_transient.csv and doc/pullup_transient_checks.csv
.PHONY: pullup-transient zout-transient
PULLUP_RUNS := build/signoff/pullup_transient
pullup-transient: all
	signoff sim signoff/tamseg.toml pullup_transient --corner typical --out $(PULLUP_RUNS)
	$(PY) benches/pullup_transient.py --collect $(PULLUP_RUNS)/spec/pullup_transient/typical

# impedance with the clocks running against the quasi-static figure at slow and fast, into
# doc/zout_transient.csv
ZOUT_TRANSIENT_RUNS := build/signoff/zout_transient
zout-transient: all
	signoff sim signoff/tamseg.toml zout_transient --corner slow,fast -j 2 --out $(ZOUT_TRANSIENT_RUNS)
	$(PY) benches/zout_transient.py --collect $(ZOUT_TRANSIENT_RUNS)/spec/zout_transient

# eyes from the lane runs of a signoff run (RUNS is its build/signoff/tamseg/spec/lane folder)
RUNS ?= build/signoff/tamseg/spec/lane
eyes: venv
	for corner in typical slow fast; do \
	    $(PY) benches/plot_eye.py $(RUNS)/$$corner/lane.txt doc/eye_$$corner.png --title "far-end eye, $$corner" || exit 1; \
	done

# output stage layout: Magic draws it with the kit's generators, then EXTBlock goes over the
# rppd loads, which Magic writes without it
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-plot

layout: build/layout/output_stage.gds

build/layout/output_stage.gds: layout/output_stage.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/output_stage.tcl \
	    < /dev/null > build/layout/output_stage.log 2>&1
	@# Magic exits 0 after an error in the script, so its log is searched
	@test -s $@ && ! grep -q '^Error' build/layout/output_stage.log \
	    || { tail -20 build/layout/output_stage.log; rm -f $@; echo "Magic failed on $@"; exit 1; }
	@test -n "$(PYTHON_EXE)" || { rm -f $@; echo "PYTHON_EXE, a Python with the klayout module, is not set"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

layout-plot: build/layout/output_stage.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/output_stage_layout.png

# The lane and the benches above the output stage simulate Magic's extraction with its parallel
# fingers merged (1128 fingers as 106 devices, the same nets, junctions and capacitors), because
# finger by finger it is ten times the schematic's device count in every transmitter deck.
.PHONY: extracted
extracted: build/extracted/output_stage.merged.spice
build/extracted/output_stage.merged.spice: build/layout/output_stage.gds build/cells/output_stage.spice \
        layout/merge_fingers.py
	signoff extract signoff/output_stage.toml output_stage
	python3 layout/merge_fingers.py build/extracted/output_stage.spice $@

# tamseg_ctrl through the stock OpenROAD flow, built in build/flow
.PHONY: flow
flow:
	$(PYTHON_SYS) flow/run_flow.py
