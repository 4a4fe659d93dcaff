#!/usr/bin/env python3
"""Steps of the DCO's proportional units in the bands that N = 12 to 15 use at one corner.

Run outside CI with a corner header that a signoff run left, for example
build/signoff/cuave.sim.dco/spec/dco/ss/header.spice, and the trim code that run
printed. The steps go to model/data/prop_steps_CORNER.csv for model/gain_rule.py.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

REFERENCE_HZ = 48e6
RATIOS = (12, 13, 14, 15)
SETTINGS = (1, 2, 4, 7)
SINGLE_UNITS = (1, 2, 4)
FINE = 128
CHAIN = ("dco_core", "coarse_bank", "fine_bank", "trim_dac", "rail_switch", "ring_load")
DATA = spice.ROOT / "model" / "data"

# the loop testbench's time step and start, so the steps are those the loop sees
STEP = 25e-12
START = 100e-9

# pb toggles every SEGMENT reference periods, and each setting's record holds PAIRS
# low segments between high ones
SEGMENT = 2
PAIRS = 2

# high periods in a new band before its first record, for vg to follow the rail
# after the band's current step
WAIT = 4

# the ring's frequency drifts over a microsecond after a band change, so each
# setting's record gets its own drift of the period, a cubic in time
DRIFT_ORDER = 3

SKIP = 3
MARGIN = 1.15

# every other band, since the coarse bank is linear in capacitance
SURVEY_BANDS = tuple(range(0, 31, 2)) + (31,)
SURVEY_CYCLES = 5

# lowest mid-code frequency at band 0 and at band 31 over the corners, to size survey windows
SURVEY_SLOWEST = (600e6, 280e6)

RING = ("a_p", "a_n")


def header_fields(text):
    """Corner name and supply of a signoff corner header."""
    lines = text.splitlines()
    # a mismatch sample's header names its corner and sample ("* tt sample 1")
    named = re.fullmatch(r"\*\s*(\w+)(?:\s+sample\s+(\d+))?", lines[0].strip()) if lines else None
    if not named:
        raise ValueError("the header does not start with its corner's name")
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the header sets vdd {len(found)} times, once expected")
    corner = named.group(1) if named.group(2) is None else f"{named.group(1)}_sample_{named.group(2)}"
    return corner, float(found[0])


def survey_slowest(band):
    """A frequency below band BAND's mid code at every corner."""
    fastest, slowest = SURVEY_SLOWEST
    return 1 / (1 / fastest + band / 31 * (1 / slowest - 1 / fastest))


def nearest_bands(bands, hz, ratios=RATIOS):
    """For each ratio, the band whose mid-code frequency lies nearest N times the reference.

    BANDS are surveyed codes in rising order and HZ their mid-code frequencies; the
    period is interpolated linearly in code between them.
    """
    codes = np.asarray(bands, dtype=int)
    frequencies = np.asarray(hz, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or codes.size != frequencies.size:
        raise ValueError(f"{codes.size} survey bands for {frequencies.size} frequencies")
    if np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] > 31:
        raise ValueError("survey bands must rise within 0 to 31")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("survey frequencies must be positive")
    if np.any(np.diff(frequencies) >= 0):
        raise ValueError("a higher band must give a lower frequency")
    every = np.arange(codes[0], codes[-1] + 1)
    predicted = 1 / np.interp(every, codes, 1 / frequencies)
    chosen = {}
    for ratio in ratios:
        target = ratio * REFERENCE_HZ
        if not predicted[-1] <= target <= predicted[0]:
            raise ValueError(f"N = {ratio} lies outside the surveyed bands")
        chosen[ratio] = int(every[np.argmin(np.abs(predicted - target))])
    return chosen, dict(zip(every.tolist(), predicted.tolist()))


def record(pairs=PAIRS, segment=SEGMENT):
    """pb level of each reference period of one setting's record: high, then low and
    high PAIRS times, each for SEGMENT periods."""
    return [1] * segment + ([0] * segment + [1] * segment) * pairs


def slow_fractions(edges, lows):
    """Share of each interval between successive EDGES that lies inside one of the
    (start, stop) spans in LOWS."""
    edges = measure.increasing("edges", edges, 2)
    fractions = np.zeros(edges.size - 1)
    for start, stop in lows:
        if not stop > start:
            raise ValueError(f"low span {start!r} to {stop!r} is empty")
        overlap = np.clip(np.minimum(edges[1:], stop) - np.maximum(edges[:-1], start), 0, None)
        fractions += overlap / np.diff(edges)
    if np.any(fractions > 1 + 1e-9):
        raise ValueError("low spans overlap")
    return fractions


def fit_step(rises, falls, lows, order=DRIFT_ORDER):
    """Step in ppm between the fast and the slow state, the fast frequency, and the
    standard error of the step, from the ring's crossings while pb toggles.

    Every crossing time is fitted as a polynomial in crossing number (the fast half
    period and its drift), plus the extra time of each half period spent slow, plus
    an offset of the falling crossings for the duty cycle. LOWS are the spans with pb
    low, and the crossings are all those of one record.
    """
    rises = measure.increasing("rising crossings", rises, 2)
    falls = measure.increasing("falling crossings", falls, 2)
    edges = np.concatenate([rises, falls])
    falling = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])
    sequence = np.argsort(edges, kind="stable")
    edges, falling = edges[sequence], falling[sequence]
    if np.any(np.diff(falling) == 0):
        raise ValueError("rising and falling crossings do not alternate")
    if edges.size < 4 * (order + 3):
        raise ValueError(f"{edges.size} crossings are too few for the fit")
    slow = np.concatenate([[0.0], np.cumsum(slow_fractions(edges, lows))])
    if not 0 < slow[-1] < edges.size - 1:
        raise ValueError("the record has no low span or no high one")

    number = np.arange(edges.size) / (edges.size - 1)
    design = np.column_stack([number ** power for power in range(order + 2)] + [slow, falling])
    solution, residual, _, _ = np.linalg.lstsq(design, edges, rcond=None)
    drift = np.polynomial.polynomial.Polynomial(solution[:order + 2]).deriv()
    half = float(drift(0.5)) / (edges.size - 1)
    extra = float(solution[order + 2])
    if not half > 0:
        raise ValueError("crossings do not advance")
    if not extra > 0:
        raise ValueError(f"pb low does not slow the ring ({extra:.3g} s a half period)")
    variance = float(residual[0]) / (edges.size - design.shape[1]) if residual.size else 0.0
    spread = np.sqrt(variance * np.linalg.inv(design.T @ design)[order + 2, order + 2])
    return 1e6 * 2 * extra / (2 * half + extra), 1 / (2 * half), 1e6 * spread / half


def chain_netlist(folder):
    path = Path(folder) / "cells.spice"
    path.write_text("".join((spice.ROOT / "analog" / f"{cell}.sp").read_text() + "\n" for cell in CHAIN))
    return path


def windows(header, netlist, folder, name, runs, cycles, slowest, vdd):
    """Frequency and mean time of each window of one transient, in which RUNS hold
    their codes one after the other.

    The ring starts once, from en, START seconds before the first window. A window
    lasts long enough for SKIP + CYCLES cycles at SLOWEST Hz, and the first SKIP
    cycles are dropped.
    """
    if not runs or not len(runs) == len(cycles) == len(slowest):
        raise ValueError("one cycle count and one lowest frequency are needed for every run")
    lengths = [(SKIP + count + 1) / hz for count, hz in zip(cycles, slowest)]
    begins = START + np.concatenate([[0.0], np.cumsum(lengths)[:-1]])
    time, ring = transient(header, netlist, folder, name, runs, begins, begins[-1] + lengths[-1], vdd)
    found = []
    for begin, length, count in zip(begins, lengths, cycles):
        inside = (time >= begin) & (time <= begin + length)
        rises = measure.crossings(time[inside], ring[inside], 0.0, "rise")[SKIP:]
        found.append((count / (rises[count] - rises[0]), float(rises[:count + 1].mean())))
    return found


def transient(header, netlist, folder, name, runs, begins, stop, vdd):
    """The ring's differential output over one transient in which each of RUNS holds
    its codes from its time in BEGINS on."""
    lines = [f"* proportional unit steps ({name})", spice.include_lines(header, netlist), decks.kit_cell(),
             *decks.enable()]
    lines += decks.stepped_sources([(codes, None) for codes in runs], list(begins[1:]), vdd)
    lines += decks.dco_chain(buffer=False)
    body = spice.transient(name, ["v(a_p)", "v(a_n)"], STEP, stop)
    spice.run("\n".join(lines) + "\n" + spice.control("\n".join(body)) + "\n.end\n", name, folder)
    wave = spice.read_wrdata(Path(folder) / f"{name}.txt")
    return wave["time"], wave["v(a_p)"] - wave["v(a_n)"]


def survey(header, netlist, folder, dac, vdd):
    runs = [decks.Codes(coarse=band, fine=FINE, dac=dac) for band in SURVEY_BANDS]
    found = windows(header, netlist, folder, "survey", runs, [SURVEY_CYCLES] * len(runs),
                    [survey_slowest(band) for band in SURVEY_BANDS], vdd)
    return [hz for hz, _ in found]


def measure_steps(header, netlist, folder, dac, bands, vdd, settings=SETTINGS, pairs=PAIRS):
    """Step of every setting in each ratio's band, with its standard error, from one transient."""
    period = 1 / REFERENCE_HZ
    runs, records = [], []
    for ratio, band in bands.items():
        codes = dict(coarse=band, fine=FINE, dac=dac, ratio=ratio)
        runs += [decks.Codes(**codes, prop=settings[0], pb=1)] * WAIT
        for setting in settings:
            first = len(runs)
            runs += [decks.Codes(**codes, prop=setting, pb=pb) for pb in record(pairs)]
            records.append((ratio, setting, first, len(runs)))
    begins = START + period * np.arange(len(runs))
    time, ring = transient(header, netlist, folder, "steps", runs, begins, begins[-1] + period, vdd)
    rises = measure.crossings(time, ring, 0.0, "rise")
    falls = measure.crossings(time, ring, 0.0, "fall")

    steps = {}
    for ratio, setting, first, last in records:
        lows = [(begins[index], begins[index] + period) for index in range(first, last) if not runs[index].pb]
        start, stop = begins[first], begins[last - 1] + period
        steps.setdefault(ratio, {})[setting] = fit_step(rises[(rises > start) & (rises < stop)],
                                                        falls[(falls > start) & (falls < stop)], lows)
    return steps


def revision():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spice.ROOT,
                               capture_output=True, text=True)
    if described.returncode != 0:
        raise RuntimeError("git describe failed")
    return described.stdout.strip()


def write_steps(path, corner, dac, bands, steps, command):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "ratio", "band", "fine", "dac", "fast_hz", "units", "step_ppm", "error_ppm"])
        for ratio, band in bands.items():
            for units, (ppm, fast, error) in sorted(steps[ratio].items()):
                writer.writerow([corner, ratio, band, FINE, dac, f"{fast:.6e}", units, f"{ppm:.2f}", f"{error:.2f}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", required=True, help="corner header of a signoff run")
    parser.add_argument("--dac", type=int, required=True, help="trim code that run found")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--ratios", type=int, nargs="+", default=list(RATIOS))
    parser.add_argument("--bands", type=int, nargs="+", help="bands for the ratios, instead of a survey")
    parser.add_argument("--settings", type=int, nargs="+", default=list(SETTINGS))
    parser.add_argument("--pairs", type=int, default=PAIRS, help="low segments in each setting's record")
    parser.add_argument("--write", action="store_true", help="write model/data/prop_steps_CORNER.csv")
    args = parser.parse_args()
    if args.write and (args.bands or tuple(args.ratios) != RATIOS or not set(SINGLE_UNITS) <= set(args.settings)
                       or args.pairs != PAIRS):
        parser.error("--write needs the survey, every ratio, the settings 1, 2 and 4 and the usual record")

    header = Path(args.header).resolve()
    corner, vdd = header_fields(header.read_text())
    # the tree may change during a long run, so its revision is taken at the start
    command = f"benches/blocks/prop.py --dac {args.dac} at corner {corner} on revision {revision()}"
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = chain_netlist(folder)

    if args.bands:
        if len(args.bands) != len(args.ratios):
            parser.error("give one band for each ratio")
        bands = dict(zip(args.ratios, args.bands))
    else:
        hz = survey(header, netlist, folder, args.dac, vdd)
        for band, value in zip(SURVEY_BANDS, hz):
            print(f"survey band {band}: {value / 1e6:.2f} MHz")
        bands, _ = nearest_bands(SURVEY_BANDS, hz, args.ratios)

    steps = measure_steps(header, netlist, folder, args.dac, bands, vdd, tuple(args.settings), args.pairs)
    for ratio, band in bands.items():
        for units, (ppm, fast, error) in sorted(steps[ratio].items()):
            print(f"N {ratio} band {band} units {units}: {ppm:.1f} ppm at {fast / 1e6:.2f} MHz, "
                  f"standard error {error:.2f} ppm")
    if args.write:
        write_steps(DATA / f"prop_steps_{corner}.csv", corner, args.dac, bands, steps, command)


if __name__ == "__main__":
    main()
