PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sukdrive.toml
CONFIGS := $(CONFIG) signoff/column.toml
SEQUENCES := $(filter-out benches/checkerboard_inverse.seq,$(wildcard benches/*.seq))
STIMULI := $(patsubst benches/%.seq,build/stim/%.spice,$(SEQUENCES))

export TMPDIR := /tmp
export TERM := xterm

.PHONY: all build rtl cosim stimuli scaled levels bench_loads tables deps unit signoff test demo clean layout picture flow timing \
	records march patterns walking hold datasheet datasheet_runs plot_deps

all: build

build: rtl cosim stimuli scaled levels bench_loads layout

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

# the same, printing each access as it completes
build/cosim/sequencer_demo: build/syn/sequencer.v benches/sequencer_cosim.v
	@mkdir -p build/cosim
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.02' -DSHOW_ACCESSES -s sequencer_cosim -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $^

# BENCH STIMULI
stimuli: $(STIMULI)

build/stim/%.spice: benches/%.seq measure/stimulus.py measure/sequence.py
	@mkdir -p build/stim
	$(PYTHON) -m measure.stimulus $< $@

build/stim/cycle.spice: benches/cycle.seq measure/stimulus.py measure/sequence.py
	@mkdir -p build/stim
	$(PYTHON) -m measure.stimulus --cells 'xsukdrive.xarray.xcol{column}.xcell{row}.store' $< $@

# one drive for both checkerboard runs, chosen by the deck's pattern parameter
# and the clock as digital events for the sequencer in Icarus
build/stim/checkerboard.spice: benches/checkerboard.seq benches/checkerboard_inverse.seq measure/stimulus.py measure/sequence.py
	@mkdir -p build/stim
	$(PYTHON) -m measure.stimulus --param pattern --clock-events build/stim/checkerboard_clock.txt \
	  benches/checkerboard.seq benches/checkerboard_inverse.seq $@

# LEVELS WITH A PROBE ON EACH BLOCK'S SUPPLY
levels: build/energy/levels.spice

build/energy/levels.spice: ip/column.spice ip/array.spice measure/supplies.py
	$(PYTHON) -m measure.supplies ip/column.spice ip/array.spice -o $@

# SCALED COPIES FOR BENCH LOADS
SCALED := build/bench/sense_amp_x15.spice build/bench/precharge_x15.spice
scaled: $(SCALED)

build/bench/%_x15.spice: ip/%.spice scripts/scale.py
	$(PYTHON) scripts/scale.py $< $* 15 $@

# SEQUENCER THROUGH THE STOCK OPENROAD FLOW
flow:
	flow/run.sh

# DEVICE TABLES
tables:
	$(PYTHON) scripts/tables.py tables

# TESTS
deps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest

unit: deps build
	$(PYTHON) -m pytest -q tests

# every configuration runs, and any failure fails the target
signoff: build
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: unit signoff

demo: build build/cosim/sequencer_demo build/stim/demo.spice
	scripts/demo.sh

build/stim/demo.spice: benches/rw.seq measure/stimulus.py measure/sequence.py
	@mkdir -p build/stim
	$(PYTHON) -m measure.stimulus --clock-events build/stim/demo_clock.txt $< $@

clean:
	rm -rf build

# LONG RECORDS ON THE ARRAY MODEL
# the sequencer as RTL around the array model, with the model bench's parameters at each corner
RECORDS = $(PYTHON) scripts/records.py $@ $(if $(CORNERS),--corners $(CORNERS))

records: march patterns walking hold

march:
	$(RECORDS)

patterns:
	$(RECORDS)

walking:
	$(RECORDS)

hold:
	$(RECORDS)

# COLUMN BENCH ARRAY
bench_loads: build/bench/array_column.spice

build/bench/array_column.spice: ip/array.spice ip/column.spice scripts/column_loads.py
	$(PYTHON) scripts/column_loads.py $@

# DRAWN COLUMN
layout: build/gds/column.gds

build/gds/column.gds: layout/column.py ip/column.spice ip/bitcell.spice ip/dummy.spice ip/precharge.spice ip/sense_amp.spice ip/column_io.spice
	$(PYTHON) layout/column.py $@

picture: doc/column.png

doc/column.png: build/gds/column.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@ -rd width=720

# DATASHEET PLOTS
# Two runs at a time, so the target takes about 25 CPU-minutes in some 15 minutes of wall time.
DATASHEET := build/datasheet
datasheet: datasheet_runs plot_deps
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET) doc

# signoff sim exits 1 on a missed row, which the datasheet reports, and the plots fail on a run
# without its figures.
datasheet_runs: build
	$(SIGNOFF) sim $(CONFIG) split -j 2 --out $(DATASHEET)/split || [ $$? -eq 1 ]
	$(SIGNOFF) sim $(CONFIG) offset conventional --corner tt -j 2 --out $(DATASHEET)/offset || [ $$? -eq 1 ]
	$(SIGNOFF) sim $(CONFIG) energy --corner tt,ss,ff,sf,fs -j 2 --out $(DATASHEET)/energy || [ $$? -eq 1 ]

plot_deps:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib

# STATIC TIMING OF THE SEQUENCER NETLIST
# the netlist that the macro instantiates, at the slow corners cold and hot and the fast one
timing: build/syn/sequencer.v
	sta -exit syn/timing.tcl
