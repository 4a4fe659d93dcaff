#!/usr/bin/env python3
"""Long model runs of the slew term and the lock windows, under a DCO walk and supply tones."""

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import control, figures  # noqa: E402
from model.bbpd import Detector  # noqa: E402
from model.dco import Dco  # noqa: E402
from model.loop import LOCK_ERROR, Loop  # noqa: E402
from model.noise import DcoNoise  # noqa: E402
from model.plant import REFERENCE_HZ  # noqa: E402

TABLE_DAC = 64
PUSHING_BOUND = 0.2
TONE_VOLTS = 0.010

# walk of the DCO at the jitter budget, white frequency noise of 3 ps rms a reference cycle
WALK_S = 3e-12
WALK_RATIO = 14
WALK_START = 4400
WALK_CYCLES = 1 << 19
WALK_SEED = 3

POWER_UP_TONES_HZ = (53.3e3, 100e3, 225e3)
POWER_UP_CYCLES = 24000
WINDOW_TONES_HZ = tuple(range(250_000, 550_001, 50_000))
WINDOW_CYCLES = 12000
TONE_RATIO = 15
POWER_UP_SEEDS = range(1, 6)
WINDOW_SEEDS = range(1, 7)

# three lock windows of 64 cycles lie behind every assertion of lock
ASSERT_SPAN = control.LOCK_WINDOW * control.LOCK_WINDOWS

TABLE_FILES = ("dco_table.toml", "dco_noise.csv", "detector.csv")


def read_csv(path, columns):
    """The rows of a generated table under its comment and header lines, all finite."""
    lines = Path(path).read_text().splitlines()
    body = [line for line in lines if not line.startswith("#")]
    if not body or body[0].split(",") != list(columns):
        raise ValueError(f"{path}: header is not {','.join(columns)}")
    try:
        rows = np.array([[float(item) for item in line.split(",")] for line in body[1:]], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < 1 or rows.shape[1] != len(columns) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: no finite rows of {len(columns)} values")
    return rows


def load_tables(folder):
    """DCO table, DCO noise and detector of one corner, as the model testbench writes them."""
    folder = Path(folder)
    missing = [name for name in TABLE_FILES if not (folder / name).is_file()]
    if missing:
        raise FileNotFoundError(f"{folder}: no {', '.join(missing)}")
    dco = Dco.from_file(folder / "dco_table.toml")
    noise = read_csv(folder / "dco_noise.csv", ("frequency_hz", "s_y_per_hz"))
    detector = read_csv(folder / "detector.csv", ("offset_s", "width_s"))
    if detector.shape[0] != 1 or detector[0, 1] < 0:
        raise ValueError(f"{folder / 'detector.csv'}: one row of offset and a width of 0 or more needed")
    return dco, DcoNoise(noise[:, 0], noise[:, 1]), Detector(*detector[0])


def walk_noise(rms=WALK_S, reference_hz=REFERENCE_HZ):
    """White frequency noise whose timing walk grows by RMS each reference cycle."""
    density = 2 * reference_hz * rms ** 2
    return DcoNoise([1.0, 1e12], [density, density])


def flags(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must be a sequence of 0 and 1")
    return array.astype(bool)


def matched(*pairs):
    arrays = [flags(name, values) for name, values in pairs]
    if len({array.size for array in arrays}) != 1:
        raise ValueError("the sequences differ in length")
    return arrays


def firings(boost, inside):
    """Times the term started (boost rising) in a cycle where INSIDE is set."""
    boost, inside = matched(("boost", boost), ("inside", inside))
    starts = boost & ~np.concatenate(([False], boost[:-1]))
    return int(np.count_nonzero(starts & inside))


def runs(bb, inside):
    """Lengths of the runs of equal decisions in the cycles where INSIDE is set; a run cut at the
    edge of those cycles counts only its part inside."""
    bb, inside = matched(("bb", bb), ("inside", inside))
    lengths = []
    edges = np.flatnonzero(np.diff(np.concatenate(([0], inside.astype(int), [0]))))
    for begin, end in zip(edges[::2], edges[1::2]):
        changes = np.flatnonzero(np.diff(bb[begin:end].astype(int))) + 1
        bounds = np.concatenate(([0], changes, [end - begin]))
        lengths += [int(length) for length in np.diff(bounds)]
    return lengths


def slips(count, inside):
    """Cycles inside whose divider count did not rise by exactly one."""
    count = np.asarray(count, dtype=float)
    inside = flags("inside", inside)
    if count.ndim != 1 or count.size != inside.size or not np.all(np.isfinite(count)):
        raise ValueError("the count must be finite, one a cycle")
    steps = np.diff(count, prepend=count[0] - 1)
    return int(np.count_nonzero((steps != 1) & inside))


def false_locks(lock, error, span=ASSERT_SPAN, bound=LOCK_ERROR):
    """Assertions of lock whose SPAN cycles before them held an error beyond BOUND or a missing edge."""
    lock = flags("lock", lock)
    error = np.asarray(error, dtype=float)
    if error.shape != lock.shape:
        raise ValueError("lock and error differ in length")
    rises = np.flatnonzero(lock & ~np.concatenate(([False], lock[:-1])))
    false = 0
    for rise in rises:
        window = error[max(rise - span, 0):rise]
        if window.size < span or not np.all(np.abs(window) <= bound):
            false += 1
    return false


def first_lock(lock):
    found = np.flatnonzero(flags("lock", lock))
    return int(found[0]) if found.size else None


def nominal_supply(dco):
    """The supply at which the table was measured, with the rail at its middle step."""
    return dco.rail + dco.rail_levels[control.RAIL_MIDDLE]


def supply_tone(cycles, tone_hz, vdd, volts=TONE_VOLTS):
    time_s = np.arange(cycles) / REFERENCE_HZ
    return vdd + volts * np.sin(2 * math.pi * tone_hz * time_s)


def pushed(dco, sign):
    return Dco({**dco.table, "dac_pushing": [sign * PUSHING_BOUND] * 2})


def loop(dco, detector, ratio, seed, **options):
    registers = {control.TRIM_12 + ratio - 12: TABLE_DAC}
    return Loop(dco, ratio, registers=registers, detector=Detector(detector.offset, detector.width),
                seed=seed, **options)


def walk_run(dco, detector, slew_term, cycles=WALK_CYCLES, start=WALK_START, ratio=WALK_RATIO, seed=WALK_SEED):
    """Lock from reset with the walk, then CYCLES in lock: firings, runs, slips and jitter."""
    record = loop(dco, detector, ratio, seed, dco_noise=walk_noise(), slew_term=slew_term).run(start + cycles)
    lock = record.lock[start:] > 0
    tracking = record.mode[start:] == control.TRACK
    lengths = runs(record.bb[start:], lock)
    held = bool(lock.all())
    return dict(
        held=held, slips=slips(record.count[start:], tracking),
        firings=firings(record.boost[start:], lock),
        longest=max(lengths) if lengths else 0,
        over=sum(length >= control.RUN_LIMIT for length in lengths),
        jitter=figures.jitter(record.tie[start:]) if held else math.nan,
        spread=float(np.nanstd(record.error[start:])),
        milliseconds=cycles / REFERENCE_HZ * 1e3)


def largest(errors):
    """Largest |e| of a stretch, a missing edge counting as infinite, or nan for none."""
    return float(np.max(np.abs(np.nan_to_num(errors, nan=math.inf)))) if len(errors) else math.nan


def tone_run(dco, noise, detector, tone_hz, sign, seed, cycles, ratio=TONE_RATIO, volts=TONE_VOLTS):
    """Start from reset with the tone on the supply from the first cycle."""
    record = loop(pushed(dco, sign), detector, ratio, seed, dco_noise=noise,
                  supply=supply_tone(cycles, tone_hz, nominal_supply(dco), volts)).run(cycles)
    lock = record.lock > 0
    tracking = record.mode == control.TRACK
    first = first_lock(lock)
    after = record.error[first:] if first is not None else np.array([])
    before = record.error[max(first - ASSERT_SPAN, 0):first] if first is not None else np.array([])
    return dict(
        first=first, held=bool(lock[-1]), slips=slips(record.count, tracking),
        false=false_locks(lock, record.error), before=largest(before), worst=largest(after))


def model_bench():
    """benches/model.py under its own name, for its forced lock paths."""
    import importlib.util

    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def report_forced(dco, noise, detector):
    forced = model_bench().forced_locks(dco, noise, detector.offset, detector.width)
    every = [cycles for _, locks in forced.values() for cycles in locks]
    taken = [cycles for cycles in every if cycles is not None]
    for (ratio, counts), (band, locks) in forced.items():
        found = [cycles for cycles in locks if cycles is not None]
        print(f"forced path N = {ratio}, band {band}, {counts} counts above mid code: {len(found)} of "
              f"{len(locks)} locked, longest {microseconds(max(found) if found else None)}")
    print(f"forced_locked = {len(taken)} of {len(every)}")
    if taken:
        print(f"lock_forced_us = {max(taken) / REFERENCE_HZ * 1e6:.2f}")
    return forced


def microseconds(cycles):
    return "none" if cycles is None else f"{cycles / REFERENCE_HZ * 1e6:.2f} us"


def report_walk(dco, detector):
    results = {}
    for slew_term in (True, False):
        found = results[slew_term] = walk_run(dco, detector, slew_term)
        print(f"walk {WALK_S * 1e12:.0f} ps rms a cycle, N = {WALK_RATIO}, term {'on' if slew_term else 'off'}: "
              f"lock {'held' if found['held'] else 'lost'} over {found['milliseconds']:.2f} ms, "
              f"{found['slips']} slips, {found['firings']} firings in lock, longest run {found['longest']}, "
              f"{found['over']} runs of {control.RUN_LIMIT} or more, jitter {found['jitter'] * 1e12:.2f} ps, "
              f"error spread {found['spread'] * 1e12:.2f} ps")
    on, off = results[True], results[False]
    print(f"walk_firings_per_ms = {on['firings'] / on['milliseconds']:.2f}")
    print(f"walk_jitter_on_ps = {on['jitter'] * 1e12:.3f}")
    print(f"walk_jitter_off_ps = {off['jitter'] * 1e12:.3f}")
    return results


def report_tones(dco, noise, detector, tones, seeds, cycles, name):
    results = {}
    for tone in tones:
        for sign in (1, -1):
            for seed in seeds:
                found = results[(tone, sign, seed)] = tone_run(dco, noise, detector, tone, sign, seed, cycles)
                print(f"{name}: {tone / 1e3:.1f} kHz, pushing {sign * PUSHING_BOUND:+.1f}, seed {seed}: "
                      f"first lock {microseconds(found['first'])}, lock {'on' if found['held'] else 'off'} "
                      f"at {cycles / REFERENCE_HZ * 1e6:.0f} us, {found['slips']} slips in tracking, "
                      f"{found['false']} false, largest error {found['before'] * 1e12:.0f} ps in the windows "
                      f"before the first lock and {found['worst'] * 1e12:.0f} ps after it")
    every = results.values()
    locked = [found["first"] for found in every if found["first"] is not None]
    print(f"{name}_runs = {len(results)}")
    print(f"{name}_locked = {len(locked)}")
    print(f"{name}_false = {sum(found['false'] > 0 for found in every)}")
    print(f"{name}_slips = {sum(found['slips'] for found in every)}")
    if locked:
        print(f"{name}_first_lock_us = {max(locked) / REFERENCE_HZ * 1e6:.2f}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", required=True, help="folder of the model testbench's tables at the corner")
    parser.add_argument("--part", choices=("walk", "power_up", "windows", "forced", "all"), default="all")
    args = parser.parse_args(argv)
    started = time.process_time()
    dco, noise, detector = load_tables(args.tables)
    print(f"tables of {args.tables}: corner {dco.table.get('corner')}, detector offset "
          f"{detector.offset * 1e12:.2f} ps, width {detector.width * 1e12:.2f} ps")
    if args.part in ("walk", "all"):
        report_walk(dco, detector)
    if args.part in ("power_up", "all"):
        report_tones(dco, noise, detector, POWER_UP_TONES_HZ, POWER_UP_SEEDS, POWER_UP_CYCLES, "power_up")
    if args.part in ("windows", "all"):
        report_tones(dco, noise, detector, WINDOW_TONES_HZ, WINDOW_SEEDS, WINDOW_CYCLES, "windows")
    if args.part in ("forced", "all"):
        report_forced(dco, noise, detector)
    print(f"cpu_s = {time.process_time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
