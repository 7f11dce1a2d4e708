CELLS := switch_core level_up comparator delay_cell reference strobe_gate
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/jesper.toml
CORNER ?= tt

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.SECONDEXPANSION:

.PHONY: all netlists rtl logic deps test signoff pulse crossed check clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and runs started in the same second need the undo in memory
build/xschem/%.spice: cells/$$*/$$*.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || (echo "no subcircuit $* in $@"; rm -f $@; exit 1)

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

build/tb_sequencer.vvp: rtl/sequencer.sv tests/logic/tb_sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

build/tb_reset.vvp: rtl/sequencer.sv tests/logic/tb_reset.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# the testbenches print failures and unknown_outputs as figures
logic: build/tb_sequencer.vvp build/tb_reset.vvp
	vvp -n build/tb_sequencer.vvp
	vvp -n build/tb_reset.vvp

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pulse: deps all
	signoff sim $(CONFIG) fire --corner $(CORNER) --samples 0
	$(PYTHON) -m jesper.plot build/signoff/jesper.sim.fire/spec/fire/$(CORNER)/fire.txt doc/fire_$(CORNER).png

# block benches at crossed corners, outside CI; figures in build/crossed/figures.csv
crossed: netlists
	$(PYTHON) benches/crossed/run.py

check: all test signoff

clean:
	rm -rf build
