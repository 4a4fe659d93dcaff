"""The phase-domain model run from a locked state of the transistor loop."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import control  # noqa: E402
from model.bbpd import Detector  # noqa: E402
from model.dco import Dco  # noqa: E402
from model.plant import REFERENCE_HZ, Plant  # noqa: E402

LOCK_RUN = 512
LOCK_KEPT = 256
# a held limit cycle stays well inside this peak-to-peak
LOCK_SPAN = 200e-12

def pb_mean_hz(dco, coarse, fine, units):
    """Mean of the two pb levels at a fractional fine code, as the modulator dithers it."""
    low = int(np.floor(fine))
    high = min(low + 1, 255)
    share = fine - low
    total = 0.0
    for pb in (0, 1):
        period = (1 - share) / dco.frequency(coarse, low, units, pb) + share / dco.frequency(coarse, high, units, pb)
        total += 1 / period
    return total / 2


def table_preset(dco, units, target):
    """Band and fractional fine code of the model's table that meet TARGET nearest mid-code.

    UNITS gives the proportional units of each band. Bands whose fine range
    misses the target are skipped.
    """
    found = []
    for coarse in range(32):
        means = np.array([pb_mean_hz(dco, coarse, code, units[coarse]) for code in range(256)])
        if np.any(np.diff(means) >= 0):
            raise ValueError(f"band {coarse} of the table does not slow with the fine code")
        if not means[-1] <= target <= means[0]:
            continue
        code = int(np.flatnonzero(means >= target)[-1])
        fine = code if code == 255 else code + (means[code] - target) / (means[code] - means[code + 1])
        found.append((abs(fine - 128), coarse, float(fine)))
    if not found:
        raise ValueError(f"no band of the table reaches {target / 1e6:.3f} MHz")
    _, coarse, fine = min(found)
    return coarse, fine


def scaled(dco, factor):
    """The table with every band's frequency scaled by FACTOR."""
    table = dict(dco.table)
    table["band_fast_hz"] = [value * factor for value in table["band_fast_hz"]]
    table["band_slow_hz"] = [value * factor for value in table["band_slow_hz"]]
    return Dco(table)


def calibrated(dco, coarse, fine, units, target):
    """The table scaled so that the transistors' preset meets TARGET in it too.

    The loop in lock has absorbed the table's error at its code, so the model
    is compared from the same frequency. The unit step is absolute in the
    table, so two passes settle the scale.
    """
    result = dco
    for _ in range(3):
        result = scaled(result, target / pb_mean_hz(result, coarse, fine, units))
    if abs(pb_mean_hz(result, coarse, fine, units) / target - 1) > 1e-9:
        raise ValueError("the model's table does not settle on the preset")
    return result


def twin(preset):
    """The control twin after the start-up writes of cuave_ctrl_start, tracking from the preset."""
    writes = [(control.KI_UNIT, preset["ki_unit"]),
              (control.PRESET_CODES, (preset["dac"] << 8) | (preset["units"] << 5) | preset["coarse"]),
              (control.PRESET_FINE, preset["accumulator"] >> 4),
              (control.RATIO, preset["ratio"]),
              (control.COMMAND, control.COMMAND_PRESET)]
    logic = control.Control()
    for address, value in writes:
        logic.write(address, value)
        logic.cycle(0, 0)
    logic.cycle(0, 0)
    if logic.state.mode != control.TRACK:
        raise ValueError(f"the twin is in mode {logic.state.mode}, not tracking, after the preset start")
    return logic


def replay(logic, bb, start):
    """Codes of the twin for the transistor run's sampled bb, edge by edge up to START.

    The count goes up by one a cycle, as it does in lock.
    """
    return [logic.cycle(int(bit), index + 1) for index, bit in enumerate(bb[:start])]


def model_run(dco, detector, ratio, logic, bb, error, offsets, count, base):
    """Errors of the model for COUNT cycles from a state of the transistor run.

    LOGIC is the twin up to the edge before the state's cycle, BB the bit
    that the rising edge of that cycle samples, ERROR its divider edge's
    offset in the model's own terms and BASE the divider count at that edge.
    OFFSETS move each reference edge from the uniform grid, the first one
    being zero.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < count or offsets[0] != 0.0:
        raise ValueError("the reference offsets must start at zero and cover every cycle")
    plant = Plant(dco, Detector(detector.offset, detector.width, last=bb), ratio=ratio, first_edge=1.0)
    current = logic.cycle(int(bb), base)
    if current.dac != dco.dac:
        raise ValueError(f"the logic holds DAC code {current.dac}, the table was measured at {dco.dac}")
    plant.pb = int(bb)
    plant.sampled = int(bb)
    plant.phase = 1.0 - error * plant.frequency(current, plant.pb, plant.supply, plant.temperature)
    plant.now = 0.0
    errors = []
    for index in range(count):
        if index:
            current = logic.cycle(bit, base + plant.count)
        bit, _, found = plant.cycle(current, ref_jitter=offsets[index])
        errors.append(np.nan if found is None else found)
    return np.array(errors)


def lock_point(dco, detector, ratio, preset, cycles=LOCK_RUN, kept=LOCK_KEPT):
    """Mean error of the model in lock over the last KEPT of CYCLES cycles from the preset."""
    errors = model_run(dco, detector, ratio, twin(preset), 0, 0.0, np.zeros(cycles), cycles, 1)
    kept = errors[-kept:]
    if not np.all(np.isfinite(kept)) or np.ptp(kept) > LOCK_SPAN:
        raise ValueError(f"the model does not hold lock from the preset ({np.nanmin(kept):.3g} to "
                         f"{np.nanmax(kept):.3g} s)")
    return float(np.mean(kept))


def reference_offsets(edges, start, count, period=1 / REFERENCE_HZ):
    """Offsets of COUNT reference edges from START on against a uniform grid from the first."""
    edges = np.asarray(edges, dtype=float)
    if start + count > edges.size:
        raise ValueError("fewer reference edges than compared cycles")
    chosen = edges[start:start + count]
    return chosen - chosen[0] - period * np.arange(count)
