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
from spice import corner  # noqa: E402

TARGET_HZ = 648e6
SKIP = 3
CYCLES = 7
SURVEY_CYCLES = 4
STEPS_PER_CYCLE = 50
MARGIN = 1.15

# two whole divider cycles, so its load pattern averages out of the small pb step
PB_CYCLES = 28

# The trim DAC takes vg about 20 mV up within 60 ns of the ring starting, which
# moves f by 0.3 %, so every code of a sweep is measured in one transient after it.
START = 60e-9

# The survey only sizes the sweeps, so it is measured straight after the ring
# starts, before vg has settled.
SURVEY_START = 1e-9

# survey bounds, wide enough for every corner
SURVEY = {(0, 0): (600e6, 1.8e9), (31, 255): (250e6, 700e6)}

# fine span in coarse steps, only used to size the sweeps
FINE_SPAN_STEPS = 2.0

# The ring's own differential output is timed, because its slow edges interpolate
# far better between time points than the sharp edges of clk.
RING = ("a_p", "a_n")


@dataclass
class Segment:
    codes: decks.Codes
    period: float
    cycles: int = CYCLES

    @property
    def slowest(self):
        return 1 / (MARGIN * self.period)

    @property
    def length(self):
        return (SKIP + self.cycles + 1) * MARGIN * self.period


def survey(header, netlist, folder, dac):
    """Frequency of the fastest and the slowest code, which bound every other run."""
    def measured(item):
        index, ((coarse, fine), (slowest, fastest)) = item
        runs = [(decks.Codes(coarse=coarse, fine=fine, dac=dac), None)]
        return decks.frequencies(header, netlist, folder, runs, name=f"survey_{dac}_{index}",
                                 cycles=SURVEY_CYCLES, skip=SKIP, slowest=slowest / MARGIN,
                                 start=SURVEY_START, step=1 / (STEPS_PER_CYCLE * fastest),
                                 node=RING, exact=True)[0]

    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(measured, enumerate(SURVEY.items())))


def predicted_period(ends, coarse, fine):
    """Period by linear interpolation in capacitance between the two survey codes."""
    fastest, slowest = ends
    if not fastest > slowest > 0:
        raise ValueError(f"survey frequencies {fastest!r} and {slowest!r} are not fastest then slowest")
    decks.Codes(coarse=coarse, fine=fine).check()
    share = (coarse + FINE_SPAN_STEPS * fine / 255) / (31 + FINE_SPAN_STEPS)
    return 1 / fastest + share * (1 / slowest - 1 / fastest)


def nearest_band(ends, target=TARGET_HZ):
    """Coarse code whose predicted mid-code frequency lies nearest TARGET."""
    hz = [1 / predicted_period(ends, coarse, 128) for coarse in range(32)]
    return int(np.argmin([abs(value - target) for value in hz]))


def sweep(header, netlist, folder, name, segments):
    """Frequency of every segment of one transient whose codes step from segment to segment."""
    if not segments:
        raise ValueError("no segments")
    step = min(segment.period for segment in segments) / STEPS_PER_CYCLE
    return decks.frequencies(header, netlist, folder, [(segment.codes, None) for segment in segments],
                             name=name, cycles=[segment.cycles for segment in segments], skip=SKIP,
                             slowest=[segment.slowest for segment in segments], start=START, step=step,
                             node=RING, exact=True)


def split(segments, extra):
    """SEGMENTS cut in two groups of about equal time points, EXTRA added to the group
    that holds the period nearest its own."""
    if len(segments) < 2 or not extra:
        raise ValueError(f"{len(segments)} segments and {len(extra)} extra can't be split in two")

    def cost(group):
        return sum(segment.length for segment in group) / min(segment.period for segment in group)

    best = None
    for cut in range(1, len(segments)):
        groups = [list(segments[:cut]), list(segments[cut:])]
        nearest = min((0, 1), key=lambda side: min(abs(segment.period - extra[0].period)
                                                   for segment in groups[side]))
        groups[nearest] += extra
        longest = max(cost(group) for group in groups)
        if best is None or longest < best[0]:
            best = (longest, groups)
    return best[1]


def sweeps(header, netlist, folder, name, segments, extra):
    """Frequencies of SEGMENTS and of EXTRA from two sweeps run side by side, in the order given."""
    groups = split(segments, extra)
    with ThreadPoolExecutor(2) as pool:
        parts = list(pool.map(lambda item: sweep(header, netlist, folder, f"{name}_{item[0]}", item[1]),
                              enumerate(groups)))
    found = {id(segment): hz for group, part in zip(groups, parts) for segment, hz in zip(group, part)}
    return [found[id(segment)] for segment in segments], [found[id(segment)] for segment in extra]


def band_segments(ends, dac, pb_band):
    """Fine 0 and fine 255 of every coarse code, then the pb windows in PB_BAND."""
    segments = [Segment(decks.Codes(coarse=coarse, fine=fine, dac=dac), predicted_period(ends, coarse, fine))
                for coarse in range(32) for fine in (0, 255)]

    # vg settles again after the jump to this band, so the first pb-low window is only
    # a wait, and the low level is measured before and after the high one
    period = predicted_period(ends, pb_band, 128)
    extra = [Segment(decks.Codes(coarse=pb_band, fine=128, dac=dac, pb=pb), period, PB_CYCLES)
             for pb in (0, 0, 1, 0)]
    return segments, extra


def pb_levels(pb_hz):
    """Frequency with pb high and with pb low, from the windows wait, low, high, low."""
    hz = measure.series("pb frequencies", pb_hz, 4)
    if hz.size != 4:
        raise ValueError(f"{hz.size} pb windows, 4 expected")
    fast, slow = hz[2], (hz[1] + hz[3]) / 2
    if not fast > slow:
        raise ValueError(f"pb high gives {fast:.6g} Hz, not faster than {slow:.6g} Hz")
    return float(fast), float(slow)


def band_ends(header, netlist, folder, dac, ends, pb_band):
    """f at fine 255 and at fine 0 for every coarse code, and f at both pb levels in PB_BAND."""
    segments, extra = band_segments(ends, dac, pb_band)
    hz, pb_hz = sweeps(header, netlist, folder, "bands", segments, extra)
    return np.array(hz[1::2]), np.array(hz[0::2]), pb_levels(pb_hz)


def step_ppm(fast, slow):
    """Step between two frequencies in ppm of their mean."""
    return 1e6 * (fast - slow) / ((fast + slow) / 2)


def fine_lsb_ppm(fine_min, fine_max, band, reference):
    """Mean fine step of BAND in ppm of REFERENCE Hz."""
    span = fine_max[band] - fine_min[band]
    if not span > 0 or not reference > 0:
        raise ValueError(f"band {band} has fine span {span!r} Hz at {reference!r} Hz")
    return 1e6 * span / 255 / reference


def write_table(path, fine_min, fine_max):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine", "f_hz"])
        for code in range(32):
            writer.writerow([code, 0, f"{fine_max[code]:.6e}"])
            writer.writerow([code, 255, f"{fine_min[code]:.6e}"])


def main():
    started = time.monotonic()
    header, netlist, folder = corner()

    # trim in the band that holds the target, found at mid-scale gate bias
    trim_band = nearest_band(survey(header, netlist, folder, 64))
    trimmed = trim.search(header, netlist, folder, coarse=trim_band, fine=128)
    if "code" not in trimmed:
        raise RuntimeError("trim search returned no code")
    dac = int(trimmed["code"])
    trim_s = time.monotonic() - started

    ends = survey(header, netlist, folder, dac)
    fine_min, fine_max, (fast, slow) = band_ends(header, netlist, folder, dac, ends, trim_band)
    overlaps = measure.band_overlaps(fine_min, fine_max)
    middle = (fast + slow) / 2
    dfp_ppm = step_ppm(fast, slow)
    lsb_ppm = fine_lsb_ppm(fine_min, fine_max, trim_band, middle)
    write_table(folder / "dco_table.csv", fine_min, fine_max)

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
