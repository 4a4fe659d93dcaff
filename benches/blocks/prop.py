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
FINE = 128
CHAIN = ("dco_core", "coarse_bank", "fine_bank", "trim_dac", "rail_switch", "div23", "div_retime", "outbuf")
DATA = spice.ROOT / "model" / "data"

# the loop testbench's time step and start, so the steps are those the loop sees
STEP = 25e-12
START = 100e-9

SKIP = 3
MARGIN = 1.15

# whole divider cycles, so the divider's load pattern averages out of each window
DIVIDER_CYCLES = 3

# every setting is measured twice, which shows the reading's repeatability
REPEATS = 2

# the drift over a microsecond bends too much for one fit through a whole band
DRIFT_WINDOWS = 4

# every other band, since the coarse bank is linear in capacitance
SURVEY_BANDS = tuple(range(0, 31, 2)) + (31,)
SURVEY_CYCLES = 5

# lowest mid-code frequency at band 0 and at band 31 over the corners, to size survey windows
SURVEY_SLOWEST = (600e6, 280e6)

RING = ("a_p", "a_n")


def header_fields(text):
    """Corner name and supply of a signoff corner header."""
    lines = text.splitlines()
    if not lines or not re.fullmatch(r"\*\s*\w+", lines[0].strip()):
        raise ValueError("the header does not start with its corner's name")
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the header sets vdd {len(found)} times, once expected")
    return lines[0].strip()[1:].strip(), float(found[0])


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


def sequence(settings=SETTINGS, repeats=REPEATS):
    """Window order in one band: a wait, then the fast state around every setting's slow one,
    REPEATS times over.

    Every pb-high state is the same, so each slow window lies between two fast ones
    and the drift of the ring across them can be fitted out.
    """
    order = [("wait", settings[0], 1), ("fast", settings[0], 1)]
    for _ in range(repeats):
        for index, setting in enumerate(settings):
            following = settings[(index + 1) % len(settings)]
            order += [("slow", setting, 0), ("fast", following, 1)]
    return order


def fitted_frequency(rises, falls, cycles):
    """Frequency over CYCLES cycles from the first of RISES, and the mean crossing time.

    One period and an offset for each edge are fitted to every rising and falling
    crossing, which averages the time-step noise of single crossings and leaves the
    duty cycle out.
    """
    cycles = measure.count("cycles", cycles, 2)
    rises = measure.increasing("rising crossings", rises, cycles + 1)[:cycles + 1]
    falls = measure.increasing("falling crossings", falls, 1)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != cycles:
        raise ValueError(f"{falls.size} falling crossings in {cycles} cycles")
    times = np.concatenate([rises, falls])
    design = np.zeros((times.size, 3))
    design[:, 0] = np.concatenate([np.arange(cycles + 1), np.arange(cycles)])
    design[:cycles + 1, 1] = 1
    design[cycles + 1:, 2] = 1
    period = np.linalg.lstsq(design, times, rcond=None)[0][0]
    if not period > 0:
        raise ValueError("crossings do not advance")
    return 1 / period, float(times.mean())


def unit_steps(order, hz, times):
    """Step of each setting in ppm, fast against slow, the fast frequency there, and the
    largest difference between repeats of the setting.

    ORDER is the window order of one band, as sequence gives it, with the frequency
    and mean time of each window. The fast state at a slow window is a second-order
    fit in time through the DRIFT_WINDOWS nearest fast windows, which removes the
    ring's drift.
    """
    frequencies = measure.series("window frequencies", hz, len(order))
    instants = measure.series("window times", times, len(order))
    if frequencies.size != len(order) or instants.size != len(order):
        raise ValueError(f"{frequencies.size} frequencies and {instants.size} times for {len(order)} windows")
    if np.any(frequencies <= 0) or np.any(np.diff(instants) <= 0):
        raise ValueError("window frequencies must be positive and their times rising")
    fast = np.array([index for index, (kind, _, _) in enumerate(order) if kind == "fast"])
    slow = [index for index, (kind, _, _) in enumerate(order) if kind == "slow"]
    if not slow:
        raise ValueError("no slow windows")
    if fast.size < DRIFT_WINDOWS or any(not fast[0] < index < fast[-1] for index in slow):
        raise ValueError("every slow window must lie between fast ones")
    found = {}
    for index in slow:
        nearest = np.sort(fast[np.argsort(np.abs(fast - index), kind="stable")[:DRIFT_WINDOWS]])
        scale = np.ptp(instants[nearest])
        drift = np.polyfit((instants[nearest] - instants[index]) / scale, frequencies[nearest], 2)
        high = float(drift[-1])
        low = frequencies[index]
        setting = order[index][1]
        if not high > low:
            raise ValueError(f"setting {setting} is not slower with pb low ({low:.6g} against {high:.6g} Hz)")
        found.setdefault(setting, []).append((1e6 * (high - low) / ((high + low) / 2), high))
    steps = {}
    for setting, repeats in found.items():
        ppm = [value for value, _ in repeats]
        steps[setting] = (float(np.mean(ppm)), float(np.mean([high for _, high in repeats])), float(np.ptp(ppm)))
    return steps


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
    stop = begins[-1] + lengths[-1]

    lines = [f"* proportional unit steps ({name})", spice.include_lines(header, netlist, ["analog/mmd.sp"]),
             "ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})"]
    lines += decks.stepped_sources([(codes, None) for codes in runs], list(begins[1:]), vdd)
    lines += decks.dco_chain()
    body = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12", "save v(a_p) v(a_n)",
            f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}", f"wrdata {name}.txt v(a_p) v(a_n)"]
    spice.run("\n".join(lines) + "\n" + spice.control("\n".join(body)) + "\n.end\n", name, folder)

    wave = spice.read_wrdata(Path(folder) / f"{name}.txt")
    time, ring = wave["time"], wave["v(a_p)"] - wave["v(a_n)"]
    found = []
    for begin, length, count in zip(begins, lengths, cycles):
        inside = (time >= begin) & (time <= begin + length)
        rises = measure.crossings(time[inside], ring[inside], 0.0, "rise")[SKIP:]
        falls = measure.crossings(time[inside], ring[inside], 0.0, "fall")
        found.append(fitted_frequency(rises, falls, count))
    return found


def survey(header, netlist, folder, dac, vdd):
    runs = [decks.Codes(coarse=band, fine=FINE, dac=dac) for band in SURVEY_BANDS]
    found = windows(header, netlist, folder, "survey", runs, [SURVEY_CYCLES] * len(runs),
                    [survey_slowest(band) for band in SURVEY_BANDS], vdd)
    return [hz for hz, _ in found]


def measure_steps(header, netlist, folder, dac, bands, predicted, vdd, settings=SETTINGS):
    """Unit steps of every setting in each ratio's band, from one transient."""
    order = sequence(settings)
    runs, cycles, slowest = [], [], []
    for ratio, band in bands.items():
        for _, setting, pb in order:
            runs.append(decks.Codes(coarse=band, fine=FINE, dac=dac, ratio=ratio, prop=setting, pb=pb))
            cycles.append(DIVIDER_CYCLES * ratio)
            slowest.append(predicted[band] / MARGIN)
    found = windows(header, netlist, folder, "steps", runs, cycles, slowest, vdd)
    steps = {}
    for index, ratio in enumerate(bands):
        part = found[index * len(order):(index + 1) * len(order)]
        steps[ratio] = unit_steps(order, [hz for hz, _ in part], [instant for _, instant in part])
    return steps


def revision():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spice.ROOT,
                               capture_output=True, text=True)
    if described.returncode != 0:
        raise RuntimeError("git describe failed")
    return described.stdout.strip()


def write_steps(path, corner, dac, bands, steps, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "ratio", "band", "fine", "dac", "fast_hz", "units", "step_ppm", "repeat_ppm"])
        for ratio, band in bands.items():
            for units, (ppm, fast, repeat) in sorted(steps[ratio].items()):
                writer.writerow([corner, ratio, band, FINE, dac, f"{fast:.6e}", units, f"{ppm:.2f}", f"{repeat:.2f}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", required=True, help="corner header of a signoff run")
    parser.add_argument("--dac", type=int, required=True, help="trim code that run found")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--ratios", type=int, nargs="+", default=list(RATIOS))
    parser.add_argument("--bands", type=int, nargs="+", help="bands for the ratios, instead of a survey")
    parser.add_argument("--settings", type=int, nargs="+", default=list(SETTINGS))
    parser.add_argument("--write", action="store_true", help="write model/data/prop_steps_CORNER.csv")
    args = parser.parse_args()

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
        predicted = {band: ratio * REFERENCE_HZ for ratio, band in bands.items()}
    else:
        hz = survey(header, netlist, folder, args.dac, vdd)
        for band, value in zip(SURVEY_BANDS, hz):
            print(f"survey band {band}: {value / 1e6:.2f} MHz")
        bands, predicted = nearest_bands(SURVEY_BANDS, hz, args.ratios)

    steps = measure_steps(header, netlist, folder, args.dac, bands, predicted, vdd, tuple(args.settings))
    for ratio, band in bands.items():
        for units, (ppm, fast, repeat) in sorted(steps[ratio].items()):
            print(f"N {ratio} band {band} units {units}: {ppm:.1f} ppm at {fast / 1e6:.2f} MHz, "
                  f"repeats {repeat:.1f} ppm apart")
    if args.write:
        if args.bands or tuple(args.ratios) != RATIOS:
            parser.error("--write needs the survey and every ratio")
        write_steps(DATA / f"prop_steps_{corner}.csv", corner, args.dac, bands, steps, command)


if __name__ == "__main__":
    main()
