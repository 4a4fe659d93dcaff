"""Figures that the logic testbench takes from its runs and from the DCO table."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.control import ACQUIRE, TRACK  # noqa: E402


def lock_cycle(history):
    """First cycle from which lock holds to the end, or None."""
    first = None
    for step in history:
        if step.outputs.lock:
            first = step.cycle if first is None else first
        else:
            first = None
    return first


def true_step(dco, band, code, up):
    """Fine-code step from BAND at CODE to its neighbour at the same frequency, from the table."""
    target = dco.band_period(band, code)
    neighbour = band + 1 if up else band - 1
    periods = [dco.band_period(neighbour, fine) for fine in range(256)]
    for fine in range(255):
        low, high = periods[fine], periods[fine + 1]
        if low <= target <= high:
            crossing = fine + (target - low) / (high - low)
            return code - crossing if up else crossing - code
    return None


def handover(history):
    """The twin's state where acquisition last handed over to tracking, or None."""
    found = None
    for before, step in zip(history, history[1:]):
        if before.mode == ACQUIRE and step.mode == TRACK:
            found = step.state
    return found


def pushing_null(dco):
    """DAC code where the table's pushing crosses zero, interpolated."""
    codes, pushing = dco.dac_codes, dco.dac_pushing
    for index in range(len(codes) - 1):
        low, high = pushing[index], pushing[index + 1]
        if low != high and min(low, high) <= 0 <= max(low, high):
            return codes[index] + low / (low - high) * (codes[index + 1] - codes[index])
    raise ValueError("the table's pushing does not cross zero")
