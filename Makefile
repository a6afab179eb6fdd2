# Balcor build and checks

CELLS := bias reg_ota front dac level_shifter comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(wildcard signoff/balcor*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists sim flow check test signoff clean

all: build

build: netlists build/tft.osdi build/rtl/sequencer.vvp

netlists: $(NETLISTS)

# xschem exits 1 without a ~/.xschem folder, and a shared undo store breaks parallel runs
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $@.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $@.log; echo "no netlist for $*"; exit 1; }

# front's sub-sheets are netlisted into front.spice
build/netlist/front.spice: $(wildcard xschem/front_*.sch xschem/front_*.sym)

build/tft.osdi: models/tft.va
	@mkdir -p $(@D)
	openvaf $< -o $@

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s sequencer_cosim rtl/sequencer_cosim.sv rtl/sequencer.sv

sim: build
	signoff sim signoff/balcor.toml program --corner tt --at data_code=1000

# Sequencer through OpenROAD-flow-scripts; the sequencer_flow bench runs it in sign-off
flow:
	bash flow/sequencer.sh

test: build
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test signoff

clean:
	rm -rf build
