"""Tuning curves of the transistor DCO chain at the trimmed gate bias."""

import csv
import dataclasses
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.append(str(Path(__file__).resolve().parent.parent / "model"))

import decks  # noqa: E402
import gain_rule  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from spice import corner  # noqa: E402

RATIO = 14
SAMPLE_DAC = 64

# fine span in coarse steps, only used to size the windows
FINE_SPAN_STEPS = 2.0

# band ends: one cycle to take up the new codes, then the counted cycles.
# The codes reach the banks through the logic's inverters some 100 ps after
# the change, so a first edge right after it can still belong to the old code.
SKIP = 1
CYCLES = 2
SAMPLE_SKIP = 1
SAMPLE_CYCLES = 2
START = 10e-9

# A mismatch sample runs at half the trim's steps a cycle, which lowers f by
# about 2e-3 and moves a band's overlap by up to 2 points at tt. Coarser steps
# save no time at ff, where Newton needs more iterations a step.
SAMPLE_STEPS_PER_CYCLE = 25

# coarse codes of each transient, so every transient's step suits its fastest band
GROUPS = ((0, 7), (8, 17), (18, 31))

PB_CYCLES = 12

# After a change of the ring's current the rail and vg settle for some 30 ns,
# which once read as a pb step of twice its size behind a band jump. The pb
# windows therefore run in a transient of their own, and wait 16 cycles after
# the ring starts.
PB_WAIT_CYCLES = 16


def predicted_period(period, coarse, fine):
    """Period at a bank code, with the fine code counted as a share of FINE_SPAN_STEPS coarse steps."""
    decks.Codes(coarse=coarse, fine=fine).check()
    return period(coarse + FINE_SPAN_STEPS * (fine - 128) / 255)


def band_spans(period, dac, coarse_codes, cycles, skip=SKIP, speed=1.0):
    """Fine 0 and fine 255 of each coarse code, at SPEED times the frequency PERIOD gives."""
    if not (math.isfinite(speed) and speed > 0):
        raise ValueError(f"speed {speed!r} at trim code {dac} is not a positive ratio")
    return [trim.Span(decks.Codes(coarse=coarse, fine=fine, dac=dac), speed / predicted_period(period, coarse, fine),
                      cycles=cycles, skip=skip, tag=(coarse, fine))
            for coarse in coarse_codes for fine in (0, 255)]


def pb_spans(band, dac, units):
    """A wait at pb low, then pb low, high and low again, so a linear drift leaves the step.

    pb switches UNITS proportional units, as in tracking.
    """
    def codes(pb):
        return dataclasses.replace(band.codes(dac, pb=pb), prop=units)

    wait = trim.Span(codes(0), band.hz, cycles=1, skip=PB_WAIT_CYCLES, tag=("pb", "wait"))
    return [wait] + [trim.Span(codes(pb), band.hz, cycles=PB_CYCLES, skip=SKIP, tag=("pb", index))
                     for index, pb in enumerate((0, 1, 0))]


def pb_levels(pb_hz):
    """Frequency with pb high and with pb low, from the windows low, high, low."""
    hz = measure.series("pb frequencies", pb_hz, 3)
    if hz.size != 3:
        raise ValueError(f"{hz.size} pb windows, 3 expected")
    fast, slow = hz[1], (hz[0] + hz[2]) / 2
    if not fast > slow:
        raise ValueError(f"pb high gives {fast:.6g} Hz, not faster than {slow:.6g} Hz")
    return float(fast), float(slow)


def band_ends(header, netlist, folder, period, dac, cycles, skip=SKIP, steps=trim.STEPS_PER_CYCLE, speed=1.0):
    """f at fine 255 and at fine 0 of every coarse code, STEPS time steps a cycle of each group's fastest band.

    PERIOD is read at code 64 and SPEED scales it to trim code DAC.
    """
    ends = {}
    for first, last in GROUPS:
        spans = band_spans(period, dac, range(first, last + 1), cycles, skip, speed)
        step = trim.step_for(max(span.hz for span in spans), steps)
        for span, window in trim.run_spans(header, netlist, folder, f"bands_{first}_{last}", spans, step,
                                           dac_settle=0.0, rail_settle=0.0, probes=(), start=START):
            ends[span.tag] = window.hz
    fine_min = np.array([ends[(coarse, 255)] for coarse in range(32)])
    fine_max = np.array([ends[(coarse, 0)] for coarse in range(32)])
    return fine_min, fine_max


def pb_frequencies(header, netlist, folder, band, dac, units):
    """Frequency of the pb windows low, high and low in BAND with UNITS proportional units, in a transient of their own."""
    results = trim.run_spans(header, netlist, folder, "pb", pb_spans(band, dac, units), trim.step_for(band.hz),
                             dac_settle=0.0, rail_settle=0.0, probes=(), start=START)
    return [window.hz for span, window in results if span.tag[1] != "wait"]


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
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    # a mismatch sample measures the band overlap alone, at mid-scale gate bias
    if sample:
        table = trim.band_table(header, netlist, folder, steps=SAMPLE_STEPS_PER_CYCLE)
        fine_min, fine_max = band_ends(header, netlist, folder, trim.period_model(table), SAMPLE_DAC,
                                       SAMPLE_CYCLES, skip=SAMPLE_SKIP, steps=SAMPLE_STEPS_PER_CYCLE)
        overlaps = measure.band_overlaps(fine_min, fine_max)
        print(f"overlap_min_pct = {overlaps.min():.2f}")
        print(f"overlap_worst_band = {int(np.argmin(overlaps))}")
        print(f"run_s = {time.monotonic() - started:.0f}")
        return

    table = trim.band_table(header, netlist, folder)
    period = trim.period_model(table)

    # gate bias from the trim of the N = 14 band, placed from the survey alone
    [band] = trim.bands_for(table, (RATIO,))
    _, [surveyed] = trim.survey(header, netlist, folder, [band])
    null = trim.interpolated_null(surveyed.differences)
    dac = int(round(null))

    # Size the band ends at the trim code, not at the table's code 64. Near code 120
    # at fast_hot_low the ring ran slow enough that a window ended an edge short.
    speed = trim.speed_at([surveyed], dac)
    band.hz *= speed

    units = gain_rule.read_table()[band.coarse]
    fine_min, fine_max = band_ends(header, netlist, folder, period, dac, CYCLES, speed=speed)
    fast, slow = pb_levels(pb_frequencies(header, netlist, folder, band, dac, units))
    overlaps = measure.band_overlaps(fine_min, fine_max)
    middle = (fast + slow) / 2
    dfp_ppm = step_ppm(fast, slow)
    lsb_ppm = fine_lsb_ppm(fine_min, fine_max, band.coarse, middle)
    write_table(Path(folder) / "dco_table.csv", fine_min, fine_max)

    print(f"fmin_mhz = {fine_min.min() / 1e6:.3f}")
    print(f"fmax_mhz = {fine_max.max() / 1e6:.3f}")
    print(f"overlap_min_pct = {overlaps.min():.2f}")
    print(f"overlap_worst_band = {int(np.argmin(overlaps))}")
    print(f"dfp_ppm = {dfp_ppm:.1f}")
    print(f"dfp_units = {units}")
    print(f"fine_lsb_ppm = {lsb_ppm:.1f}")
    print(f"lsb_per_dfp = {lsb_ppm / dfp_ppm:.3f}")
    print(f"pb_mhz = {middle / 1e6:.3f}")
    print(f"trim_band = {band.coarse}")
    print(f"trim_code = {dac}")
    print(f"trim_null_code = {null:.2f}")
    print(f"run_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    main()
