PYTHON ?= python3
CONFIG := signoff/cuave.toml
RUNS := build/signoff/cuave.sim

.PHONY: all test loop dco pushing model logic signoff plots sweep-crossings clean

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

# block runs and the phase-domain model at typical, with the phase-noise plot
model:
	signoff sim $(CONFIG) model --corner tt --samples 0
	$(PYTHON) doc/phase_noise.py $(RUNS).model/spec/model/tt doc/phase_noise.png

# control logic around the model, with its reset test
logic:
	signoff sim $(CONFIG) logic --corner tt

plots: loop dco model

# every bench at every corner, as CI runs it
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
