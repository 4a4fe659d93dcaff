"""Triode-bias trim on the transistor DCO chain, searched as the trim logic searches it."""

import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import measure  # noqa: E402

CODES = 128
SKIP = 4
CYCLES = 12
# shorter than a frequency run needs, because the search only compares windows
# whose starts are alike
START = 60e-9
STEP = 40e-12
SLOWEST_HZ = 350e6
DAC_SETTLE = 50e-9
RAIL_SETTLE = 20e-9


@dataclass
class Point:
    hz: float
    rail: float


def rail_runs(header, netlist, folder, name, runs, slowest=SLOWEST_HZ, step=STEP, cycles=CYCLES,
              rail_settle=RAIL_SETTLE):
    """Frequency and mean vrail of each (Codes, supply) run, in one transient.

    A supply of None means the corner's own.
    """
    windows = decks.windows(header, netlist, folder, runs, name=name, cycles=cycles, skip=SKIP,
                            slowest=slowest, step=step, start=START, probes=("vrail",),
                            dac_settle=DAC_SETTLE, rail_settle=rail_settle)
    return [Point(window.hz, window.means["vrail"]) for window in windows]


def single_runs(header, netlist, folder, name, runs, slowest=SLOWEST_HZ, step=STEP):
    """One transient for each run, two at a time, so every window follows its own start."""
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(rail_runs, header, netlist, folder, f"{name}_{index}", [item], slowest, step)
                for index, item in enumerate(runs)]
        return [job.result()[0] for job in jobs]


def sign_search(differences, codes=CODES):
    """Code at the sign change of f_upper - f_lower, and whether the search failed.

    DIFFERENCES takes a list of codes and returns their differences. Both end codes
    come first. Ends of one sign fail the search and keep the end with the smaller
    difference. Otherwise a binary search brackets the sign change and keeps the
    bracketing code with the smaller difference.
    """
    low, high = 0, codes - 1
    low_difference, high_difference = differences([low, high])
    if np.sign(low_difference) == np.sign(high_difference):
        if abs(low_difference) <= abs(high_difference):
            return low, True
        return high, True

    while high - low > 1:
        middle = (low + high) // 2
        (difference,) = differences([middle])
        if difference == 0:
            return middle, False
        if np.sign(difference) == np.sign(low_difference):
            low, low_difference = middle, difference
        else:
            high, high_difference = middle, difference
    if abs(low_difference) <= abs(high_difference):
        return low, False
    return high, False


def null_offset(lower, middle, upper):
    """Rail voltage, relative to MIDDLE, where the local slope df/dV crosses zero.

    Each argument is a Point. The slopes between neighbouring levels belong to the
    midpoints of their intervals, and the zero is interpolated (or extrapolated)
    linearly between them, which places the vertex of the parabola through the three.
    """
    volts = measure.increasing("rail levels", [lower.rail, middle.rail, upper.rail], 3)
    hz = measure.series("frequencies", [lower.hz, middle.hz, upper.hz], 3)
    slopes = np.diff(hz) / np.diff(volts)
    centres = (volts[1:] + volts[:-1]) / 2
    if slopes[0] == slopes[1]:
        raise ValueError("the three levels lie on one line, so the null can't be placed")
    crossing = centres[0] + slopes[0] * (centres[1] - centres[0]) / (slopes[0] - slopes[1])
    return float(crossing - volts[1])


def search(header, netlist, folder, coarse=16, fine=128, ratio=14, step=STEP):
    """Trim code for the given band and ratio, with the steps that found it."""
    started = time.monotonic()
    folder = Path(folder)
    steps = []
    rails = {}
    slowest = [SLOWEST_HZ]

    def chain(code, level):
        return decks.Codes(coarse=coarse, fine=fine, dac=code, ratio=ratio, step=decks.RAIL_STEP[level])

    # the two levels of a code run side by side, each from its own start, which
    # keeps the slow settling of vg after a rail step out of the difference
    def differences(codes):
        runs = [(chain(code, level), None) for code in codes for level in ("high", "low")]
        name = "trim_" + "_".join(str(code) for code in codes)
        points = single_runs(header, netlist, folder, name, runs, slowest[0], step)
        if not steps:
            slowest[0] = 0.9 * min(point.hz for point in points)
        result = []
        for index, code in enumerate(codes):
            upper, lower = points[2 * index], points[2 * index + 1]
            steps.append((code, upper.hz, lower.hz))
            rails[code] = (lower, upper)
            result.append(upper.hz - lower.hz)
        return result

    code, fail = sign_search(differences)

    # back to the middle level
    (middle,) = single_runs(header, netlist, folder, "trim_middle", [(chain(code, "middle"), None)],
                            slowest[0], step)
    lower, upper = rails[code]
    offset = null_offset(lower, middle, upper)
    seconds = time.monotonic() - started

    with open(folder / "trim_steps.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f_upper_hz", "f_lower_hz"])
        writer.writerows(steps)
    return {
        "code": code,
        "fail": fail,
        "steps": steps,
        "null_offset_mv": 1e3 * offset,
        "f_middle_hz": middle.hz,
        "rail_v": (lower.rail, middle.rail, upper.rail),
        "time_step": step,
        "seconds": seconds,
    }
