PYTHON ?= python3
CONFIG := signoff/cuave.toml
RUNS := build/signoff/cuave.sim

.PHONY: all test loop dco pushing supply signoff plots crossings clean

all: test loop

test:
	$(PYTHON) -m pytest -q tests

# closed loop at typical, with its lock-transient plot
loop:
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py $(RUNS).loop/spec/loop/tt doc/lock_transient.png

dco:
	signoff sim $(CONFIG) dco --corner tt
	$(PYTHON) benches/plot_tuning.py $(RUNS).dco/spec/dco/tt doc/tuning_curves.png

pushing:
	signoff sim $(CONFIG) pushing --corner tt

supply:
	signoff sim $(CONFIG) supply --corner tt

plots: loop dco

# every bench at every corner, as CI runs it
signoff:
	signoff run $(CONFIG)

# testbenches at the crossings of the specification's ranges, outside CI
CROSSINGS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
CROSSED := build/signoff/crossings.sim.dco/spec/dco
crossings:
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

clean:
	rm -rf build
