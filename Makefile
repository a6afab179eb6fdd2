# Balcor build and checks

CELLS := bias reg_ota front dac level_shifter comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(wildcard signoff/balcor*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists layout sim flow check test signoff crossings extracted model-sweep model-noise clean

all: build

build: netlists layout build/tft.osdi build/rtl/sequencer.vvp

netlists: $(NETLISTS)

# xschem exits 1 without a ~/.xschem folder, and a shared undo store breaks parallel runs
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $@.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $@.log; echo "no netlist for $*"; exit 1; }

# front's sub-sheets are netlisted into front.spice
build/netlist/front.spice: $(wildcard xschem/front_*.sch xschem/front_*.sym)

# The layout script needs a Python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/gds/front.gds

# IHP's PCell library writes one fixed file in /tmp when it loads, so two builds at once
# (the fault reruns) collide; the lock runs them one at a time.
build/gds/front.gds: layout/front.py
	@mkdir -p $(@D)
	flock /tmp/balcor-pcells.lock $(KLAYOUT_PYTHON) layout/front.py $@

build/tft.osdi: models/tft.va
	@mkdir -p $(@D)
	openvaf $< -o $@

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s sequencer_cosim rtl/sequencer_cosim.sv rtl/sequencer.sv

sim: build
	signoff sim signoff/balcor.toml program --corner tt --at data_code=1000

# The program, column and trim benches on the extracted front, outside CI
EXTRACTED_RUN := signoff sim signoff/balcor.toml program column trim -D front_layout=build/gds/front.gds \
  --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/signoff/extracted

# The trim bench's 12 mismatch samples at tt on the extracted front, judged by
# residual_trimmed and error_10n_mismatch
EXTRACTED_MISMATCH_RUN := signoff sim signoff/balcor.toml trim -D front_layout=build/gds/front.gds \
  --corner tt --samples 12 -j 2 --out build/signoff/extracted_mismatch

extracted: build
	$(EXTRACTED_RUN)
	$(EXTRACTED_MISMATCH_RUN)

# Sequencer through OpenROAD-flow-scripts; the sequencer_flow bench runs it in sign-off
flow:
	bash flow/sequencer.sh

test: build
	PYTHONPATH=. $(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test signoff

# Each block's shortest bench at the crossings of the corner ranges, outside CI.
# The block benches pin .temp 27 for their own tests, and that would override
# the corner's temperature, so the run takes copies without it.
CROSSINGS := crossings/balcor_crossings.toml
CROSSINGS_OUT := build/signoff/balcor_crossings
CROSSINGS_RUN := signoff run $(CROSSINGS) -j 2 --out $(CROSSINGS_OUT)
CROSSING_DECKS := $(patsubst %,build/crossings/%.spice,bias dac level_shifter comparator)

build/crossings/%.spice: benches/%.spice
	@mkdir -p $(@D)
	sed '/^\.temp /d' $< > $@

# The page is written whatever the verdict, then a failed run still fails the target.
crossings: build $(CROSSING_DECKS)
	@status=0; $(CROSSINGS_RUN) || status=$$?; \
	$(PYTHON) scripts/crossings_table.py --run $(CROSSINGS_OUT) --config $(CROSSINGS) \
	  --command "$(CROSSINGS_RUN)" --out doc/crossings.rst && exit $$status

# The model over the DAC range, the mobility spread and Icol, outside CI. One model bench run
# at the three corners (two cores, about 15 CPU-minutes) gives the parameters for both pages.
MODEL_RUN := build/model/run
MODEL_SIM := signoff sim signoff/balcor.toml model --corner tt,ss_cold,ff_hot -j 2 --out $(MODEL_RUN)

$(MODEL_RUN)/done: | build
	rm -rf $(MODEL_RUN)
	$(MODEL_SIM)
	touch $@

model-sweep: $(MODEL_RUN)/done
	$(PYTHON) -m model.sweep error --run $(MODEL_RUN) --out doc --command "make model-sweep ($(MODEL_SIM))"

model-noise: $(MODEL_RUN)/done
	$(PYTHON) -m model.sweep noise --run $(MODEL_RUN) --out doc --command "make model-noise ($(MODEL_SIM))"

clean:
	rm -rf build
