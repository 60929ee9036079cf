# epihold build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout layout-png sim bench logic flow records sweep datasheet test pytest signoff crossings powerup clean

all: rtl layout

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

# Compile the sequencer for ngspice's d_cosim
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Draw the peak detector from the kit's device generators
layout: build/layout/peak_detector.gds

build/layout/peak_detector.gds: layout/peak_detector.tcl circuits/peak_detector.spice
	$(MAGIC) layout/peak_detector.tcl </dev/null
	test -s $@

# Picture of the drawn peak detector for the documents
layout-png: doc/peak_detector_layout.png

doc/peak_detector_layout.png: build/layout/peak_detector.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@

# Run the whole channel at typical and print the held peaks
sim: rtl layout
	signoff sim signoff/epihold.toml channel --corner typical

# Run one bench at one corner while working
CONFIG ?= signoff/epihold.toml
CORNER ?= typical

ifneq ($(filter bench,$(MAKECMDGOALS)),)
ifeq ($(BENCH),)
$(error name the bench, for example make bench BENCH=pulse CORNER=slow_cold (CORNER defaults to typical, CONFIG to signoff/epihold.toml))
endif
endif

bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the sequencer's testbench and reset test under Icarus
logic:
	$(PYTHON) scripts/logic.py

# Place and route the sequencer and print its slacks and routing violations
flow:
	$(PYTHON) scripts/flow.py

# Unit tests, then every sign-off configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because the models configuration ends with a few long
# benches and its faults, which leave most cores idle.
signoff: rtl layout
	@mkdir -p build/logs; pids=""; \
	for config in $(RUNS); do \
	    echo "== signoff run $$config started, log in build/logs/$$(basename $$config .toml).log"; \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(RUNS); do \
	    echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

clean:
	rm -rf build

# Run the shortest benches at the crossings of supply, temperature and passives, outside CI
crossings: rtl layout
	$(PYTHON) scripts/crossings.py

# Ramp bias and charge amplifier up once at each corner, outside CI
powerup: rtl layout
	@for corner in typical slow_cold fast_hot; do \
	    signoff sim powerup/powerup.toml powerup --corner $$corner; \
	done

# Run the model bench at the three corners and write the model's long records
records: rtl layout
	signoff sim signoff/epihold.toml model --corner typical,slow_cold,fast_hot --out build/records
	$(PYTHON) scripts/records.py build/records/spec/model

# Run the whole channel at twenty energies at the three corners, outside CI, keeping failed runs
sweep: rtl layout
	-signoff sim records/sweep.toml sweep --corner typical,slow_cold,fast_hot --out build/sweep
	$(PYTHON) scripts/sweep.py --collect build/sweep/spec/sweep

# Draw the datasheet's figures and tables from a full signoff run in build/signoff
# Stop at once when a configuration's run is missing, because make signoff takes long and is
# left to the user to start.
datasheet:
	@for values in $(RUNS:signoff/%.toml=build/signoff/%/spec/values.csv); do \
	    test -f $$values || { echo "make datasheet: $$values is missing; run make signoff first, which runs every configuration in signoff/"; exit 1; }; \
	done
	$(PYTHON) scripts/datasheet.py
