PYTHON ?= python3
CONFIG := signoff/ductreadout.toml
SCENARIOS := frames single slot settle quiet
CONTROLS := $(SCENARIOS:%=benches/controls_%.inc)

.PHONY: all sizing levels controls rtl layout twopixel readout review test unit signoff pending clean

all: rtl sizing

include rtl/Makefile.inc

# SIZING
sizing: build/gmid/nmos.csv
	$(PYTHON) sizing/levels.py
	$(PYTHON) sizing/ota.py
	$(PYTHON) sizing/level_shifter.py

build/gmid/nmos.csv build/gmid/pmos.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py

levels: build/gmid/nmos.csv
	$(PYTHON) sizing/levels.py

# LAYOUT
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py layout/column.py
	$(PYTHON) layout/core.py

# Two pixels in one isolated well. LVS holds both resets' bulks to vpw, and the extracted
# netlist is left in build/extracted/twopixel.spice for reading.
twopixel: layout/twopixel.py layout/column.py
	$(PYTHON) layout/twopixel.py
	signoff run signoff/twopixel.toml --only drc,lvs
	signoff extract signoff/twopixel.toml twopixel

# BENCH STIMULI
controls: $(CONTROLS)

benches/controls_%.inc: scripts/sequence.py
	$(PYTHON) scripts/sequence.py $* --out $@

# MAIN JOB
READOUT_RUN := build/signoff/ductreadout.sim.readout/spec/readout/tt

readout: rtl
	signoff sim $(CONFIG) readout --corner tt
	SIGNOFF_DIR=$(READOUT_RUN) $(PYTHON) scripts/measure.py readout
	$(PYTHON) scripts/plot_readout.py $(READOUT_RUN) build/readout.png

# REVIEW RUNS
# Longer readouts for the design review, outside CI: frames of 500 cycles, and a dark pixel 5
# beside an overexposed and beside a dark pixel 4.
REVIEW := readout_long readout_overexposed readout_neighbour_dark

review: rtl
	for bench in $(REVIEW); do signoff sim review/review.toml $$bench --corner tt || exit 1; \
	  SIGNOFF_DIR=build/signoff/review.sim.$$bench/spec/$$bench/tt $(PYTHON) scripts/measure.py readout \
	  > build/$$bench.txt || exit 1; done

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: rtl layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml

test: unit pending twopixel signoff

clean:
	rm -rf build
