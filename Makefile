# tamseg build and test

PYTHON_SYS ?= python3
VENV := .venv
PY := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS := clock_buffer retimer tap_select pulse_generator driver_bias output_stage pullup_bias replica strongarm pad_esd
CELL_NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all venv cells channel pytest test lane signoff clean

all: venv cells

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# xschem leaf cells to SPICE subcircuits
cells: $(CELL_NETLISTS)
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
	@! grep -qi 'symbol not found\|^\*\* missing' $@ || { echo "netlist of $* has unresolved symbols"; rm -f $@; exit 1; }

# channel model, regenerated from its per-unit-length values
channel: venv
	$(PY) -m channel.gen_channel --write channel/channel.spice --plot doc/channel_loss.png

# the lane at the typical corner
lane: all
	signoff sim signoff/tamseg.toml lane --corner typical

pytest: all
	$(PY) -m pytest -q tests

signoff: all
	signoff run signoff/tamseg.toml

# what CI runs
test: pytest signoff

clean:
	rm -rf build

# tamseg_ctrl: cocotb cases and reset test, the bench's own tests, a quick synthesis, the training trace
.PHONY: logic logic-pytest logic-synth training-trace

logic: venv
	$(PY) -m tb.logic_bench

logic-pytest: venv
	$(PY) -m pytest -q tb

logic-synth:
	@mkdir -p build/work/logic
	yosys -q -l build/work/logic/synth.log -p 'read_slang rtl/*.sv; synth -top tamseg_ctrl; stat'

training-trace: venv
	$(PY) -m tb.plot_trace --characterisation tests/cases/characterisation_typical.json --out doc/training_trace.png
