# epihold build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl sim test pytest signoff clean

all: rtl

# Compile the sequencer for ngspice's d_cosim
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Run the whole channel at typical and print the held peaks
sim: rtl
	signoff sim signoff/epihold.toml channel --corner typical

# Unit tests, then every sign-off configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for config in $(RUNS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config; \
	done

clean:
	rm -rf build

# Ramp bias and charge amplifier up once at each corner, outside CI
.PHONY: powerup
powerup:
	@for corner in typical slow_cold fast_hot; do \
	    signoff sim powerup/powerup.toml powerup --corner $$corner; \
	done
