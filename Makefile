PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sukdrive.toml
SEQUENCES := $(filter-out benches/checkerboard_inverse.seq,$(wildcard benches/*.seq))
STIMULI := $(patsubst benches/%.seq,build/stim/%.spice,$(SEQUENCES))

export TMPDIR := /tmp
export TERM := xterm

.PHONY: all build rtl cosim stimuli scaled levels tables deps unit signoff test demo clean

all: build

build: rtl cosim stimuli scaled levels

# SEQUENCER NETLIST
rtl: build/syn/sequencer.spice

build/syn/sequencer.v: rtl/sequencer.sv syn/synth.tcl
	yosys -q -c syn/synth.tcl

build/syn/sequencer.spice: build/syn/sequencer.v syn/to_spice.py
	$(PYTHON) syn/to_spice.py build/syn/sequencer.v $@

# SEQUENCER FOR D_COSIM
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
cosim: build/cosim/sequencer

build/cosim/sequencer: build/syn/sequencer.v benches/sequencer_cosim.v
	@mkdir -p build/cosim
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.02' -s sequencer_cosim -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $^

# BENCH STIMULI
stimuli: $(STIMULI)

build/stim/%.spice: benches/%.seq measure/stimulus.py measure/sequence.py
	@mkdir -p build/stim
	$(PYTHON) -m measure.stimulus $< $@

# one drive for both checkerboard runs, chosen by the deck's pattern parameter
build/stim/checkerboard.spice: benches/checkerboard.seq benches/checkerboard_inverse.seq measure/stimulus.py measure/sequence.py
	@mkdir -p build/stim
	$(PYTHON) -m measure.stimulus --param pattern benches/checkerboard.seq benches/checkerboard_inverse.seq $@

# LEVELS WITH A PROBE ON EACH BLOCK'S SUPPLY
levels: build/energy/levels.spice

build/energy/levels.spice: ip/column.spice ip/array.spice measure/supplies.py
	$(PYTHON) -m measure.supplies ip/column.spice ip/array.spice -o $@

# SCALED COPIES FOR BENCH LOADS
SCALED := build/bench/sense_amp_x15.spice build/bench/precharge_x15.spice
scaled: $(SCALED)

build/bench/%_x15.spice: ip/%.spice scripts/scale.py
	$(PYTHON) scripts/scale.py $< $* 15 $@

# DEVICE TABLES
tables:
	$(PYTHON) scripts/tables.py tables

# TESTS
deps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest

unit: deps build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

demo: build
	$(SIGNOFF) sim $(CONFIG) rw --corner tt
	$(PYTHON) -m measure.port build/signoff/sukdrive.sim.rw/spec/rw/tt/rw.dat benches/rw.seq --vdd 1.8 --print

clean:
	rm -rf build
