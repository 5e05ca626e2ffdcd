PYTHON ?= python3
CONFIG := signoff/ductreadout.toml
comma := ,
SCENARIOS := frames lead long single slot settle quiet
CONTROLS := $(SCENARIOS:%=benches/controls_%.inc)
LINE_SCENARIOS := lead slot shared_full shared_binned shared_full_slot shared_binned_slot shared_settle shared_long
LINES := $(LINE_SCENARIOS:%=benches/lines_%.inc)

.PHONY: all sizing levels controls shifter-output lead-check both-ways rtl flow flow-shared layout twopixel sharedpair rules readout parameters review crossings linearity integration \
	curves transfer dark-sweep injection shared-full shared-injection shared-long test unit signoff pending clean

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

# FLOW
# The sequencer through the kit's OpenROAD flow, into build/flow/, and the shared
# column's sequencer into build/flow_shared/
flow:
	$(PYTHON) flow/run.py

flow-shared:
	$(PYTHON) flow/run.py --shared

# LAYOUT
layout: build/gds/core.gds build/gds/amplifier.gds build/gds/level_shifter.gds build/gds/supply_detector.gds

build/gds/core.gds: layout/core.py layout/column.py
	$(PYTHON) layout/core.py

build/gds/amplifier.gds: layout/amplifier.py layout/ota.py layout/column.py
	$(PYTHON) layout/amplifier.py

build/gds/level_shifter.gds: layout/level_shifter.py layout/column.py
	$(PYTHON) layout/level_shifter.py

build/gds/supply_detector.gds: layout/supply_detector.py layout/level_shifter.py layout/column.py
	$(PYTHON) layout/supply_detector.py

# Two pixels in one isolated well. LVS holds both resets' bulks to vpw, and the extracted
# netlist is left in build/extracted/twopixel.spice for reading.
twopixel: layout/twopixel.py layout/column.py
	$(PYTHON) layout/twopixel.py
	signoff run review/twopixel.toml --only drc,lvs
	signoff extract review/twopixel.toml twopixel

# Two shared pixels, each switch in a pocket of its own. The extracted netlist must hold every transfer
# and reset on vpw and every select on vss.
sharedpair: layout/shared_pair.py layout/column.py
	$(PYTHON) layout/shared_pair.py
	signoff run review/shared_pair.toml --only drc,lvs
	signoff extract review/shared_pair.toml shared_pair
	$(PYTHON) layout/rules.py build/gds/shared_pair.gds
	$(PYTHON) scripts/pocket_bulks.py build/extracted/shared_pair.spice

# Own measures of LU.b, the wide-metal spacings and NBL.d on every drawn block
rules: layout
	$(PYTHON) layout/rules.py build/gds/core.gds
	$(PYTHON) layout/rules.py build/gds/amplifier.gds
	$(PYTHON) layout/rules.py build/gds/level_shifter.gds
	$(PYTHON) layout/rules.py build/gds/supply_detector.gds

# BENCH STIMULI
controls: $(CONTROLS) $(LINES)

benches/controls_%.inc: scripts/sequence.py
	$(PYTHON) scripts/sequence.py $* --out $@

benches/lines_%.inc: scripts/sequence.py
	$(PYTHON) scripts/sequence.py $* --lines --out $@

# The line sources of the mismatch samples take their levels, edges and resistance from the extracted
# level shifter at tt. Rerun after every change to the shifter and commit benches/shifter_output.inc.
SHIFTER_RUN := build/signoff/mismatch.sim.shifter_output/spec/shifter_output/tt

shifter-output: layout
	signoff sim review/mismatch.toml shifter_output --corner tt
	SIGNOFF_DIR=$(SHIFTER_RUN) $(PYTHON) scripts/shifter_output.py --write benches/shifter_output.inc

# MAIN JOB
READOUT_RUN := build/signoff/ductreadout.sim.readout/spec/readout/tt

readout: rtl layout
	signoff sim $(CONFIG) readout --corner tt
	SIGNOFF_DIR=$(READOUT_RUN) $(PYTHON) scripts/measure.py readout
	$(PYTHON) scripts/plot_readout.py $(READOUT_RUN) build/readout.png

# MODEL PARAMETERS
# The model bench at each corner; its parameter files are kept in model/parameters for the long
# records, which the transistor benches cannot reach.
MODEL_CORNERS := tt slow fast
MODEL_RUN := build/signoff/ductreadout.sim.model/spec/model

parameters: rtl layout
	signoff sim $(CONFIG) model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) -j 3 > build/model.txt
	for corner in $(MODEL_CORNERS); do cp $(MODEL_RUN)/$$corner/parameters.json model/parameters/$$corner.json || exit 1; done

# REVIEW RUNS
# Longer readouts for the design review, outside CI: frames of 500 cycles, and a dark pixel 5
# beside an overexposed and beside a dark pixel 4. Then the dark bench with VPW open at 85 C, and
# the VPW current with VPW up first and with VDDA falling first.
REVIEW := readout_long readout_overexposed readout_neighbour_dark

review: rtl
	for bench in $(REVIEW); do signoff sim review/review.toml $$bench --corner tt || exit 1; \
	  SIGNOFF_DIR=build/signoff/review.sim.$$bench/spec/$$bench/tt $(PYTHON) scripts/measure.py readout \
	  > build/$$bench.txt || exit 1; done
	signoff sim review/review.toml dark_vpw_open --corner tt --at temp=85 > build/dark_vpw_open.txt
	signoff sim review/review.toml startup_vpw --corner tt > build/startup_vpw.txt


# MISMATCH BENCH CHECKS
# The lead-in against the flush frame with mismatch off, ten offsets within 0.01 mV at each corner, and
# the same mismatch samples with the level shifters and with the line sources, each offset within
# 0.01 mV, the rejection within 0.3 dB and the draws of the channel's devices equal. Outside CI.
LEAD_CORNERS := tt slow fast
LEAD_RUN := build/review/lead/spec
BOTH_RUN := build/review/both/spec
SAMPLES := 1 2

lead-check: layout
	signoff sim review/mismatch.toml offset_frames offset_channel --corner $(subst $(eval) ,$(comma),$(LEAD_CORNERS)) \
	  -j 2 --out build/review/lead
	status=0; for corner in $(LEAD_CORNERS); do echo "corner $$corner"; \
	  $(PYTHON) scripts/compare_runs.py $(LEAD_RUN)/offset_frames/$$corner $(LEAD_RUN)/offset_channel/$$corner \
	  --figure 'offset_p?_mv' --tolerance 0.01 || status=1; done; exit $$status

both-ways: layout
	signoff sim review/mismatch.toml draws offset_channel offset_sources ripple_channel ripple_sources --corner tt \
	  --samples 2 -j 2 --out build/review/both
	status=0; for sample in $(SAMPLES); do echo "sample $$sample"; \
	  grep -qx "draws_unpaired = 0" $(BOTH_RUN)/draws/tt_sample_$$sample/command.log \
	  && grep -qx "draws_differing = 0" $(BOTH_RUN)/draws/tt_sample_$$sample/command.log \
	  && echo "draws of the channel's devices equal" || { echo "draws differ"; status=1; }; \
	  $(PYTHON) scripts/compare_runs.py $(BOTH_RUN)/offset_channel/tt_sample_$$sample \
	  $(BOTH_RUN)/offset_sources/tt_sample_$$sample --figure 'offset_p?_mv' --tolerance 0.01 || status=1; \
	  $(PYTHON) scripts/compare_runs.py $(BOTH_RUN)/ripple_channel/tt_sample_$$sample \
	  $(BOTH_RUN)/ripple_sources/tt_sample_$$sample --figure rejection_db --tolerance 0.3 || status=1; done; exit $$status

# CROSSINGS
# Each block's shortest bench once at each crossing of the ranges, outside CI, one run at a time.
# A miss does not stop the loop, so that every crossing is recorded, and the target fails at the end.
CROSSINGS := slow_cold_high fast_hot_low slow_mos_fast_passives fast_mos_slow_passives
CROSSING_BENCHES := stability level_shifter dark gain

crossings: layout
	rm -rf build/crossings
	mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  /usr/bin/time -f "cpu_seconds = %U %S\nwall_seconds = %e" -o build/crossings/$$bench.$$corner.cpu \
	  signoff sim review/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.txt 2>&1 \
	  || status=1; done; done; \
	grep -h '^row' build/crossings/*.txt | tee build/crossings/rows.txt; \
	awk '/^cpu_seconds/ {total += $$3 + $$4} END {printf "cpu_seconds = %.1f\n", total}' build/crossings/*.cpu \
	  | tee build/crossings/cpu.txt; \
	exit $$status

# LONG RECORDS
# From the model and the committed parameter file of one corner, outside CI, in seconds.
# The figures doc/linearity.png and doc/integration.png are committed with their scripts.
RECORD_CORNER ?= tt

linearity:
	$(PYTHON) scripts/linearity.py --corner $(RECORD_CORNER)

integration:
	$(PYTHON) scripts/integration.py --corner $(RECORD_CORNER)

# A dark neighbour of an overexposed pixel collecting a share of its clamp current through a 1 s
# frame at 85 C. The kit models no bipolar action, so the share is an input, not a result.
injection:
	$(PYTHON) scripts/injection.py --corner $(RECORD_CORNER)

# SHARED COLUMN RECORDS
# The whole shared column in full mode at every corner, about 45 minutes of one thread a corner, and
# the collected clamp current into sn and into a dark neighbour at tt.
shared-full: rtl layout
	signoff sim review/shared.toml readout_full --corner tt,slow,fast -j 3 > build/shared_full.txt

shared-injection: layout
	signoff sim review/shared.toml injection --corner tt > build/shared_injection.txt

shared-long: layout
	signoff sim review/shared.toml long_frame --corner tt,slow,fast --at temp=85 -j 3 > build/shared_long.txt

# DATASHEET CURVES
# Each curve is drawn from a run made here and is committed with its script. The transfer curve
# needs the model's parameters of the typical corner, so it stops before the 7-minute readout
# when they are missing.
MODEL_PARAMETERS ?= model/parameters/tt.json
DARK_SWEEP_RUN := build/signoff/extracted.sim.dark_sweep/spec/dark_sweep/tt_temp_85.0

curves: transfer dark-sweep

transfer: rtl layout
	@test -f $(MODEL_PARAMETERS) || { echo "error: $(MODEL_PARAMETERS) is missing (make parameters)"; exit 1; }
	signoff sim $(CONFIG) readout --corner tt
	$(PYTHON) scripts/plot_transfer.py $(READOUT_RUN) doc/transfer.png --parameters $(MODEL_PARAMETERS)

dark-sweep: layout
	signoff sim review/extracted.toml dark_sweep --corner tt --at temp=85
	$(PYTHON) scripts/plot_dark.py $(DARK_SWEEP_RUN) doc/dark_sweep.png

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

signoff: rtl layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml
	signoff run signoff/amplifier.toml
	signoff run signoff/level_shifter.toml
	signoff run signoff/supply_detector.toml
	signoff run signoff/ductreadout_shared.toml

test: unit pending twopixel sharedpair rules signoff

clean:
	rm -rf build
