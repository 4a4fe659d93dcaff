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

# block testbenches at the crossings of the specification's ranges, outside CI
CROSSINGS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
crossings:
	status=0; \
	for corner in $(CROSSINGS); do \
		for bench in dac detector divider dco; do \
			signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
		done; \
	done; \
	exit $$status

clean:
	rm -rf build
