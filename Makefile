CONFIG := signoff/cuave.toml
RUNS := build/signoff/cuave.sim
VENV := .venv

# every target runs the venv's python, for signoff's testbench commands too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := python3

.PHONY: all test loop loop-full dco dac pushing supply supply-tones model model-stress logic signoff plots crossings fine-sweep clean

all: test loop

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# loop testbench at typical, with the settling run's plot
loop: $(VENV)/installed
	signoff sim $(CONFIG) loop --corner tt --samples 0
	$(PYTHON) benches/plot_lock.py $(RUNS).loop/spec/loop/tt/settling_phase.csv doc/lock_settling.png \
		"settling run, behavioural DCO and divider, tt"

# whole transistor loop for 120 reference cycles at typical, outside CI
FULL := build/signoff/loop_full.sim.loop_full/spec/loop_full/tt
loop-full: $(VENV)/installed
	signoff sim benches/loop_full.toml loop_full --corner tt --samples 0
	$(PYTHON) benches/plot_lock.py $(FULL)/loop_phase.csv doc/lock_transient.png \
		"closed loop on transistors, tt"

dco: $(VENV)/installed
	signoff sim $(CONFIG) dco --corner tt --samples 0
	$(PYTHON) benches/plot_tuning.py $(RUNS).dco/spec/dco/tt doc/tuning_curves.png

# the trim ladder alone, every code at the operating point
dac: $(VENV)/installed
	signoff sim $(CONFIG) dac --corner tt

pushing: $(VENV)/installed
	signoff sim $(CONFIG) pushing --corner tt

# block runs and the phase-domain model at typical, with the phase-noise plot
model: $(VENV)/installed
	signoff sim $(CONFIG) model --corner tt --samples 0
	$(PYTHON) doc/phase_noise.py $(RUNS).model/spec/model/tt doc/phase_noise.png

# long model runs of the slew term and the lock windows at every corner, outside CI
# STRESS_TABLES=FOLDER takes the tables from FOLDER/tt, ss and ff instead of measuring the blocks
# rows held at tt alone read as missed when the model testbench runs at ss or ff, so its verdict
# only prints a note here, and a run that left no tables fails in benches/stress.py
STRESS := build/stress
model-stress: $(VENV)/installed
	mkdir -p $(STRESS)
	status=0; \
	for corner in tt ss ff; do \
		tables=$(STRESS_TABLES)/$$corner; \
		if [ -z "$(STRESS_TABLES)" ]; then \
			signoff sim $(CONFIG) model --corner $$corner --samples 0 --out $(STRESS)/model.$$corner \
				> $(STRESS)/model.$$corner.txt 2>&1 \
				|| echo "note: model testbench at $$corner did not pass, see $(STRESS)/model.$$corner.txt"; \
			tables=$(STRESS)/model.$$corner/spec/model/$$corner; \
		fi; \
		OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/stress.py --tables $$tables \
			> $(STRESS)/$$corner.txt 2>&1 || { status=1; tail -5 $(STRESS)/$$corner.txt; }; \
		grep -H " = " $(STRESS)/$$corner.txt; \
	done; \
	exit $$status

# control logic around the model, with its reset test
logic: $(VENV)/installed
	signoff sim $(CONFIG) logic --corner tt

supply: $(VENV)/installed
	signoff sim $(CONFIG) supply --corner tt

# the 1 MHz tone as well, outside CI, one corner after another
supply-tones: $(VENV)/installed
	status=0; \
	for corner in tt ss ff; do \
		signoff sim benches/tones.toml supply --corner $$corner --out build/signoff/tones.$$corner || status=1; \
	done; \
	exit $$status

plots: loop dco model

# every bench at every corner, as CI runs it
signoff: $(VENV)/installed
	signoff run $(CONFIG)

# testbenches at the crossings of the specification's ranges, outside CI
CROSSINGS := slow_cold slow_cold_fast_passives fast_hot_low slow_fast_passives fast_slow_passives
CROSSED := build/signoff/crossings.sim.dco/spec/dco
crossings: $(VENV)/installed
	mkdir -p build/crossings
	status=0; \
	for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml dco --corner $$corner --samples 0 > build/crossings/$$corner-dco.txt 2>&1 || status=1; \
		cp $(CROSSED)/$$corner/header.spice build/crossings/$$corner-header.spice || status=1; \
		for bench in dac bbpd divider; do \
			$(PYTHON) benches/blocks/$$bench.py --header build/crossings/$$corner-header.spice \
				--out build/crossings/$$corner-$$bench > build/crossings/$$corner-$$bench.txt 2>&1 || status=1; \
		done; \
	done; \
	cat build/crossings/*.txt; \
	exit $$status

# every fine code of the N = 14 band at tt, ss and ff, outside CI; each dco run leaves its
# corner's header, and FINE_HEADER=FILE (a crossing's header from make crossings) sweeps that corner alone
FINE := build/fine-sweep
fine-sweep: $(VENV)/installed
	mkdir -p $(FINE)
	status=0; \
	if [ -n "$(FINE_HEADER)" ]; then \
		name=$$(basename $(FINE_HEADER) .spice); \
		$(PYTHON) benches/blocks/fine_sweep.py --header $(FINE_HEADER) --out $(FINE)/$$name \
			> $(FINE)/$$name.txt 2>&1 || status=1; \
		cat $(FINE)/$$name.txt; \
		exit $$status; \
	fi; \
	for corner in tt ss ff; do \
		signoff sim $(CONFIG) dco --corner $$corner --samples 0 --out $(FINE)/dco.$$corner \
			> $(FINE)/dco.$$corner.txt 2>&1 || status=1; \
		$(PYTHON) benches/blocks/fine_sweep.py --header $(FINE)/dco.$$corner/spec/dco/$$corner/header.spice \
			--out $(FINE)/$$corner > $(FINE)/$$corner.txt 2>&1 || status=1; \
		cat $(FINE)/$$corner.txt; \
	done; \
	exit $$status

clean:
	rm -rf build
