"""Tuning curves of the transistor DCO chain at the trimmed gate bias."""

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
import trim  # noqa: E402
from spice import control, corner, include_lines, read_wrdata, run  # noqa: E402

TARGET_HZ = 648e6
SKIP = 3
CYCLES = 7
SURVEY_CYCLES = 4
STEPS_PER_CYCLE = 50
MARGIN = 1.15
EDGE = 50e-12

# two whole divider cycles, so its load pattern averages out of the small pb step
PB_CYCLES = 28

# The trim DAC takes vg about 20 mV up within 60 ns of the ring starting, which
# moves f by 0.3 %, so every code of a sweep is measured in one transient after it.
START = 60e-9

# survey bounds, wide enough for every corner
SURVEY = {(0, 0): (600e6, 1.8e9), (31, 255): (250e6, 700e6)}

# fine span in coarse steps, only used to size the sweeps
FINE_SPAN_STEPS = 2.0

# The ring's own differential output is timed, because its slow edges interpolate
# far better between time points than the sharp edges of clk.
PROBES = "v(a_p) v(a_n)"

FIELDS = (("c", 5, "coarse"), ("f", 8, "fine"), ("d", 7, "dac"), ("s", 2, "step"))


@dataclass
class Run:
    codes: decks.Codes
    slowest: float
    fastest: float
    cycles: int = SURVEY_CYCLES

    @property
    def stop(self):
        return 1e-9 + (SKIP + self.cycles + 2) * MARGIN / self.slowest

    @property
    def step(self):
        return 1 / (STEPS_PER_CYCLE * self.fastest)

    @property
    def points(self):
        return self.stop / self.step


def ring_wave(path):
    wave = read_wrdata(path)
    return wave["time"], wave["v(a_p)"] - wave["v(a_n)"]


def session(header, netlist, folder, name, runs):
    """Frequency of every run, each restarted from en, in one ngspice session."""
    if not runs:
        raise ValueError("no runs")
    nominal = decks.corner_vdd()
    lines = decks.chain_deck(f"* dco tuning runs ({name})", header, netlist, runs[0].codes, nominal)
    body = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    previous = runs[0].codes
    for index, item in enumerate(runs):
        item.codes.check()
        body += decks.code_changes(previous, item.codes, nominal)
        body.append(f"tran {item.step:.4g} {item.stop:.4g} 0 {item.step:.4g}")
        body.append(f"wrdata {name}_{index}.txt {PROBES}")
        previous = item.codes
    run("\n".join(lines) + "\n" + control("\n".join(body)) + "\n.end\n", name, folder)

    result = []
    for index, item in enumerate(runs):
        time_points, ring = ring_wave(Path(folder) / f"{name}_{index}.txt")
        result.append(measure.frequency(time_points, ring, 0, skip=SKIP, cycles=item.cycles))
    return result


def in_parallel(header, netlist, folder, name, runs):
    """RUNS over two sessions of about equal length, results in the order given."""
    order = sorted(range(len(runs)), key=lambda index: -runs[index].points)
    shares = ([], [])
    for index in order:
        lighter = min(shares, key=lambda share: sum(runs[item].points for item in share))
        lighter.append(index)
    shares = [sorted(share) for share in shares if share]
    with ThreadPoolExecutor(len(shares)) as pool:
        parts = list(pool.map(
            lambda part: session(header, netlist, folder, f"{name}_{part[0]}",
                                 [runs[index] for index in part[1]]),
            enumerate(shares)))
    hz = [0.0] * len(runs)
    for share, part in zip(shares, parts):
        for index, value in zip(share, part):
            hz[index] = value
    return hz


@dataclass
class Segment:
    codes: decks.Codes
    period: float
    cycles: int = CYCLES

    @property
    def length(self):
        return (SKIP + self.cycles + 1) * MARGIN * self.period


def stepped_source(name, node, levels, starts):
    """PWL logic level on NODE that takes each segment's level at its start."""
    points = [f"0 {levels[0]}"]
    for level, before, start in zip(levels[1:], levels, starts[1:]):
        if level != before:
            points += [f"{start:.6g} {before}", f"{start + EDGE:.6g} {level}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def code_sources(segments, starts):
    lines = []
    for prefix, width, field in FIELDS:
        values = [getattr(segment.codes, field) for segment in segments]
        for index in range(width):
            levels = ["{vdd}" if value >> index & 1 else "0" for value in values]
            lines.append(stepped_source(f"v{prefix}{index}", f"{prefix}{index}", levels, starts))
    for index in range(3):
        level = "{vdd}" if (segments[0].codes.ratio - 8) >> index & 1 else "0"
        lines.append(f"vp{index} p{index} 0 dc {level}")
    levels = ["{vdd}" if segment.codes.pb else "0" for segment in segments]
    lines.append(stepped_source("vpb", "pb", levels, starts))
    return lines


def sweep(header, netlist, folder, name, segments):
    """Frequency of every segment of one transient whose codes step from segment to segment."""
    if not segments:
        raise ValueError("no segments")
    for segment in segments:
        segment.codes.check()
    if len({segment.codes.ratio for segment in segments}) != 1:
        raise ValueError("a sweep keeps one divide ratio")
    nominal = decks.corner_vdd()
    starts = list(np.cumsum([START] + [segment.length for segment in segments]))
    step = min(segment.period for segment in segments) / STEPS_PER_CYCLE

    lines = [f"* dco tuning sweep ({name})", include_lines(header, netlist, ["analog/mmd.sp"]),
             f"vsup vdd 0 dc {nominal}", "ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})"]
    lines += code_sources(segments, starts)
    lines += decks.dco_chain()
    body = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            f"tran {step:.4g} {starts[-1]:.6g} 0 {step:.4g}", f"wrdata {name}.txt {PROBES}"]
    run("\n".join(lines) + "\n" + control("\n".join(body)) + "\n.end\n", name, folder)

    time_points, ring = ring_wave(Path(folder) / f"{name}.txt")
    result = []
    for segment, start, stop in zip(segments, starts, starts[1:]):
        inside = (time_points >= start) & (time_points <= stop)
        result.append(measure.frequency(time_points[inside], ring[inside], 0,
                                        skip=SKIP, cycles=segment.cycles))
    return result


def sweeps(header, netlist, folder, name, segments, extra):
    """SEGMENTS split in two sweeps of about equal length, EXTRA added to the sweep nearest
    its period, results in the order given."""
    def cost(group):
        return sum(segment.length for segment in group) / min(segment.period for segment in group)

    best = None
    for split in range(1, len(segments)):
        groups = [list(segments[:split]), list(segments[split:])]
        nearest = min((0, 1), key=lambda side: min(abs(segment.period - extra[0].period)
                                                   for segment in groups[side]))
        groups[nearest] += extra
        longest = max(cost(group) for group in groups)
        if best is None or longest < best[0]:
            best = (longest, groups)
    groups = best[1]
    with ThreadPoolExecutor(2) as pool:
        parts = list(pool.map(lambda item: sweep(header, netlist, folder, f"{name}_{item[0]}", item[1]),
                              enumerate(groups)))
    found = {id(segment): hz for group, part in zip(groups, parts) for segment, hz in zip(group, part)}
    return [found[id(segment)] for segment in segments], [found[id(segment)] for segment in extra]


def survey(header, netlist, folder, dac):
    """Frequency of the fastest and the slowest code, which bound every other run."""
    runs = [Run(decks.Codes(coarse=coarse, fine=fine, dac=dac), *bounds)
            for (coarse, fine), bounds in SURVEY.items()]
    return in_parallel(header, netlist, folder, f"survey_{dac}", runs)


def predicted_period(ends, coarse, fine):
    """Period by linear interpolation in capacitance between the two survey codes."""
    fastest, slowest = ends
    share = (coarse + FINE_SPAN_STEPS * fine / 255) / (31 + FINE_SPAN_STEPS)
    return 1 / fastest + share * (1 / slowest - 1 / fastest)


def band_ends(header, netlist, folder, dac, ends, pb_band):
    """f at fine 0 and fine 255 for every coarse code, and f at both pb levels in PB_BAND."""
    segments = [Segment(decks.Codes(coarse=coarse, fine=fine, dac=dac),
                        predicted_period(ends, coarse, fine))
                for coarse in range(32) for fine in (0, 255)]
    # vg settles again after the jump to this band, so the first pb-low segment is only
    # a wait, and the low level is measured before and after the high one
    period = predicted_period(ends, pb_band, 128)
    extra = [Segment(decks.Codes(coarse=pb_band, fine=128, dac=dac, pb=pb), period, PB_CYCLES)
             for pb in (0, 0, 1, 0)]
    hz, pb_hz = sweeps(header, netlist, folder, "bands", segments, extra)
    return np.array(hz[1::2]), np.array(hz[0::2]), (pb_hz[2], (pb_hz[1] + pb_hz[3]) / 2)


def main():
    started = time.monotonic()
    header, netlist, folder = corner()

    # trim in the band that holds the target, found at mid-scale gate bias
    ends = survey(header, netlist, folder, 64)
    periods = [predicted_period(ends, coarse, 128) for coarse in range(32)]
    trim_band = int(np.argmin([abs(1 / period - TARGET_HZ) for period in periods]))
    trimmed = trim.search(header, netlist, folder, coarse=trim_band, fine=128)
    if "code" not in trimmed:
        raise RuntimeError("trim search returned no code")
    dac = int(trimmed["code"])
    trim_s = time.monotonic() - started

    ends = survey(header, netlist, folder, dac)
    fine_min, fine_max, (fast, slow) = band_ends(header, netlist, folder, dac, ends, trim_band)
    overlaps = measure.band_overlaps(fine_min, fine_max)
    if not fast > slow:
        raise RuntimeError(f"pb high gives {fast:.6g} Hz, not faster than {slow:.6g} Hz")
    middle = (fast + slow) / 2
    dfp_ppm = 1e6 * (fast - slow) / middle
    lsb_ppm = 1e6 * (fine_max[trim_band] - fine_min[trim_band]) / 255 / middle

    with open(folder / "dco_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine", "f_hz"])
        for code in range(32):
            writer.writerow([code, 0, f"{fine_max[code]:.6e}"])
            writer.writerow([code, 255, f"{fine_min[code]:.6e}"])

    print(f"fmin_mhz = {fine_min.min() / 1e6:.3f}")
    print(f"fmax_mhz = {fine_max.max() / 1e6:.3f}")
    print(f"overlap_min_pct = {overlaps.min():.2f}")
    print(f"overlap_worst_band = {int(np.argmin(overlaps))}")
    print(f"dfp_ppm = {dfp_ppm:.1f}")
    print(f"fine_lsb_ppm = {lsb_ppm:.1f}")
    print(f"lsb_per_dfp = {lsb_ppm / dfp_ppm:.3f}")
    print(f"pb_mhz = {middle / 1e6:.3f}")
    print(f"trim_band = {trim_band}")
    print(f"trim_code = {dac}")
    print(f"trim_failed = {int(bool(trimmed.get('fail', False)))}")
    print(f"trim_s = {trim_s:.0f}")
    print(f"run_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    main()
