"""The loop, one reference cycle a step.

    t_ref[k]  = k T + j[k]                          reference edge, crystal jitter j
    codes[k]  = logic(bb[k-1], count[k-1])          control twin on the rising edge
    theta(t)  = integral of f(codes, pb, rail, temperature) dt, less the DCO's noise
    t_div     : theta(t_div) = m N                  divider edge
    e[k]      = t_div - t_ref[k]                    phase error at the detector
    bb[k]     = 1 if e[k] > offset else 0           detector, retimed on the falling edge
    pb        = bb[k] from t_ref[k] + T/2           proportional units, straight from bb
    count[k]  = divider edges up to t_ref[k] + T/2  Gray counter captured on the falling edge

The output clock's timing error is that of the divider edge against an ideal
clock, e[k] + j[k], sampled once a reference cycle.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import control
from model.bbpd import Detector
from model.noise import crystal_jitter
from model.plant import REFERENCE_HZ, Plant

# a locked loop never lets its error reach a quarter of a DCO period at 720 MHz
LOCK_ERROR = 0.35e-9


@dataclass
class Record:
    error: np.ndarray
    tie: np.ndarray
    bb: np.ndarray
    lock: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    prop: np.ndarray
    mode: np.ndarray
    count: np.ndarray
    trace: list | None
    boost: np.ndarray | None = None


class Loop:
    """The twin, plant and noise of one run. Sequences are indexed by reference cycle."""

    def __init__(self, dco, ratio, registers=None, units=None, detector=None, dco_noise=None,
                 crystal=True, seed=1, supply=None, temperature=None, reference=None, trace=False,
                 reference_hz=REFERENCE_HZ, slew_term=True):
        if not 12 <= ratio <= 15:
            raise ValueError(f"N = {ratio} outside 12 to 15")
        self.dco = dco
        self.ratio = ratio
        self.registers = {control.RATIO: ratio, **(registers or {})}
        self.units = units
        self.detector = detector or Detector()
        self.dco_noise = dco_noise
        self.crystal = crystal
        self.seed = seed
        self.supply = supply
        self.temperature = temperature
        self.reference = reference
        self.trace = trace
        self.reference_hz = reference_hz
        self.slew_term = slew_term

    def run(self, cycles):
        rng = np.random.default_rng(self.seed)
        logic = control.Control(self.registers, self.units, slew_term=self.slew_term)
        plant = Plant(self.dco, self.detector, ratio=self.ratio, reference_hz=self.reference_hz,
                      first_edge=rng.uniform(0, self.ratio))
        if self.trace:
            plant.trace = []

        jitter = np.zeros(cycles)
        if self.crystal:
            jitter += crystal_jitter(cycles, REFERENCE_HZ, rng)
        if self.reference is not None:
            jitter += np.asarray(self.reference, dtype=float)[:cycles]
        if self.dco_noise is not None:
            increments = self.dco_noise.increments(2 * cycles, REFERENCE_HZ, rng).reshape(cycles, 2)
        else:
            increments = np.zeros((cycles, 2))
        supply = _per_cycle("supply", self.supply, cycles, plant.supply)
        temperature = _per_cycle("temperature", self.temperature, cycles, plant.temperature)

        names = ("error", "bb", "lock", "coarse", "fine", "prop", "mode", "count", "boost")
        columns = {name: np.zeros(cycles) for name in names}
        bb, count = 0, 0
        for k in range(cycles):
            codes = logic.cycle(bb, count)
            plant.ratio = 8 + codes.ratio
            bb, count, error = plant.cycle(codes, supply[k], temperature[k], increments[k], jitter[k])
            row = columns
            row["error"][k] = math.nan if error is None else error
            row["bb"][k] = bb
            row["lock"][k] = codes.lock
            row["coarse"][k] = codes.coarse
            row["fine"][k] = codes.fine
            row["prop"][k] = codes.prop
            row["mode"][k] = logic.state.mode
            row["count"][k] = count
            row["boost"][k] = logic.state.boosting
        return Record(tie=columns["error"] + jitter, trace=plant.trace, **columns)


def _per_cycle(name, value, cycles, default):
    if value is None:
        return np.full(cycles, default)
    array = np.asarray(value, dtype=float)
    if array.shape == ():
        return np.full(cycles, float(array))
    if array.size < cycles or not np.all(np.isfinite(array[:cycles])):
        raise ValueError(f"{name} needs {cycles} finite values, one a cycle")
    return array[:cycles]


def lock_cycle(record, bound=LOCK_ERROR):
    """First cycle from which lock stays asserted and |e| stays within BOUND to the end.

    None when lock is not held at the end of the run.
    """
    lock = np.asarray(record.lock) > 0
    steady = lock & (np.abs(np.nan_to_num(record.error, nan=np.inf)) <= bound)
    if not steady.size or not steady[-1]:
        return None
    broken = np.flatnonzero(~steady)
    return int(broken[-1]) + 1 if broken.size else 0



def held(record, start):
    """Whether lock stays asserted from cycle START to the end with one divider edge every cycle."""
    lock = np.asarray(record.lock[start:]) > 0
    steps = np.diff(np.asarray(record.count[start - 1:]))
    return bool(lock.size and lock.all() and np.all(steps == 1))
