"""Measurements of the loop runs, reference cycle by reference cycle."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

# bb settles at least 5 ns before the rising edge that samples it
BB_LEAD = 1e-9
# the ring's frequency is read from this long after a code or pb change
SETTLE = 1e-9


@dataclass
class Cycles:
    """One entry a reference rising edge whose first half period lies within the run."""
    reference: np.ndarray
    error: np.ndarray
    bb: np.ndarray
    fine: np.ndarray
    div_count: np.ndarray


def edges(wave, node, level):
    return measure.crossings(wave["time"], wave[f"v({node})"], level, "rise")


def nearest(reference, divider, period):
    """t_div - t_ref of the divider edge nearest each reference edge, nan beyond half a period."""
    reference = measure.increasing("reference edges", reference, 1)
    divider = measure.increasing("divider edges", divider, 1)
    after = np.clip(np.searchsorted(divider, reference), 0, divider.size - 1)
    before = np.clip(after - 1, 0, divider.size - 1)
    late = divider[after] - reference
    early = divider[before] - reference
    offset = np.where(np.abs(early) <= np.abs(late), early, late)
    return np.where(np.abs(offset) < period / 2, offset, np.nan)


def levels(wave, node, instants, vdd):
    time = wave["time"]
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError(f"{node} is read outside the simulated time")
    return (np.interp(instants, time, wave[f"v({node})"]) > vdd / 2).astype(int)


def fine_codes(wave, instants, vdd):
    return sum(levels(wave, f"f{bit}", instants, vdd) << bit for bit in range(8))


def cycles(wave, vdd, period):
    """Error, sampled bb, fine code and divider count of each reference cycle of a run.

    A cycle starts on every reference rising edge whose first half period
    lies within the run. bb is the level that the rising edge samples, the
    fine code is read half a period after it, and the count takes the
    divider edges from half a period before one reference edge to half a
    period before the next, or half a period after the last.
    """
    reference = edges(wave, "ref_buf", vdd / 2)
    divider = edges(wave, "div", vdd / 2)
    starts = reference[reference + period / 2 <= wave["time"][-1]]
    if starts.size < 1 or divider.size < 1:
        raise ValueError(f"{starts.size} whole reference cycles and {divider.size} divider edges in the run")
    error = nearest(starts, divider, period)
    bb = levels(wave, "bb", starts - BB_LEAD, vdd)
    fine = fine_codes(wave, starts + period / 2, vdd)
    bounds = np.append(starts - period / 2, starts[-1] + period / 2)
    count = np.diff(np.searchsorted(divider, bounds))
    return Cycles(starts, error, bb, fine, count)


def ring_counts(ring, divider):
    """Ring rising edges from each divider edge to the next."""
    ring = measure.increasing("ring edges", ring, 2)
    divider = measure.increasing("divider edges", divider, 2)
    return np.diff(np.searchsorted(ring, divider))


def count_ok(div_count, ring_count, ratio):
    """One divider edge in every reference cycle and RATIO ring cycles in every divider cycle."""
    div_count = np.asarray(div_count)
    ring_count = np.asarray(ring_count)
    if not div_count.size or not ring_count.size:
        raise ValueError("no cycles to count")
    return bool(np.all(div_count == 1) and np.all(ring_count == ratio))


def detector_sign(errors, next_bb, lock, margin):
    """Cycles whose error lies beyond MARGIN of the lock point, and whether each set bb the right way.

    bb must be high after a divider edge that lags (error above the lock
    point), which speeds the DCO up. NEXT_BB is the bit sampled at the
    following rising edge.
    """
    errors = np.asarray(errors, dtype=float)
    next_bb = np.asarray(next_bb)
    if errors.shape != next_bb.shape:
        raise ValueError("one bb is needed for each error")
    late = errors - lock > margin
    early = errors - lock < -margin
    decided = int(np.count_nonzero(late | early))
    right = bool(np.all(next_bb[late] == 1) and np.all(next_bb[early] == 0))
    return decided, right


@dataclass
class Halves:
    """Ring frequency over the settled part of each half reference cycle, with its fine code and pb."""
    hz: np.ndarray
    fine: np.ndarray
    pb: np.ndarray


def halves(ring, reference, fine, bb, period):
    """Ring frequency in the first and second half of each cycle.

    pb follows bb from the falling edge of the reference, so the first half
    of cycle k runs at bb[k] and the second at bb[k + 1], both at fine[k].
    """
    ring = measure.increasing("ring edges", ring, 2)
    reference = np.asarray(reference, dtype=float)
    rows = []
    for index in range(len(reference) - 1):
        for begin, end, level in ((reference[index], reference[index] + period / 2, bb[index]),
                                  (reference[index] + period / 2, reference[index + 1], bb[index + 1])):
            inside = ring[(ring > begin + SETTLE) & (ring < end)]
            if inside.size >= 3:
                rows.append(((inside.size - 1) / (inside[-1] - inside[0]), fine[index], level))
    if not rows:
        raise ValueError("no half cycle holds three ring edges")
    hz, codes, pb = (np.array(column) for column in zip(*rows))
    return Halves(hz, codes, pb)


def ring_fit(found):
    """Least-squares ring frequency at fine code 0 with pb low, and its step per code and for pb high, in Hz.

    A fit needs at least two fine codes and both pb levels among the halves.
    """
    if len(set(found.fine.tolist())) < 2 or len(set(found.pb.tolist())) < 2:
        raise ValueError("the halves hold one fine code or one pb level only, so no fit can be taken")
    design = np.column_stack([np.ones_like(found.hz), found.fine.astype(float), found.pb.astype(float)])
    (base, per_code, per_pb), *_ = np.linalg.lstsq(design, found.hz, rcond=None)
    return float(base), float(per_code), float(per_pb)


def code_and_pb_steps(found):
    """Frequency step of one fine code and of pb, as shares of the mean frequency of the halves."""
    _, per_code, per_pb = ring_fit(found)
    mean = float(np.mean(found.hz))
    return per_code / mean, per_pb / mean


def fitted_preset_ppm(found, preset, target):
    """Frequency of the fractional fine code PRESET with pb at half, from the fit, against TARGET in ppm.

    The ring's own edges carry none of the divider's or the detector's
    timing, so the fit over every half cycle of a run reads the preset
    closer than the divider's cycles do.
    """
    base, per_code, per_pb = ring_fit(found)
    return 1e6 * ((base + per_code * preset + per_pb / 2) / target - 1)


def step_error_pct(transistor, model, scale):
    """Rms difference of two error trajectories over the compared cycles, in percent of SCALE."""
    transistor = measure.series("transistor trajectory", transistor, 2)
    model = measure.series("model trajectory", model, 2)
    if transistor.shape != model.shape:
        raise ValueError(f"{transistor.size} transistor cycles against {model.size} of the model")
    if not np.all(np.isfinite(transistor)) or not np.all(np.isfinite(model)):
        raise ValueError("a trajectory has a cycle without a divider edge")
    if not np.isfinite(scale) or scale <= 0:
        raise ValueError(f"scale {scale!r} is not positive")
    return float(100 * np.sqrt(np.mean((transistor - model) ** 2)) / scale)


def settle_and_hold(errors, band, hold):
    """First settled cycle about the lock point, and the last HOLD errors.

    The lock point is the mean of the last HOLD errors. A run that never
    settles gives the number of errors.
    """
    errors = measure.series("errors", errors, hold)
    if not np.all(np.isfinite(errors)):
        raise ValueError("a cycle has no divider edge within half a period")
    last = errors[-hold:]
    try:
        return measure.settled_index(errors - last.mean(), band), last
    except measure.NotSettled:
        return len(errors), last

