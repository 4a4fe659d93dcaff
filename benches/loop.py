#!/usr/bin/env python3
"""Closed loop on transistors: preset search, start phase, lock and hold."""

import csv
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cosim  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from spice import control, corner, include_lines, read_wrdata, run  # noqa: E402

REFERENCE_HZ = 48e6
RATIO = 14
CYCLES = 120
HOLD_CYCLES = 64
START_ERROR = -120e-12
SETTLE_BAND = 25e-12
KI = 82
STEP = 25e-12
HOLD_EDGES = 1
FRACTION = 1 << 12

LOCATE_CODES = (0, 64, 128, 192, 255)
LOCATE_CYCLES = 6
# fine codes either side of the located preset in its table, and each window
# holds one whole divider cycle so the divider's load pattern averages out
PRESET_SPREAD = 1


def locate_spans(band, dac, neighbours=True):
    """Fine codes across the band at pb low, which place the target to a few codes, and the
    neighbouring bands at mid fine code, which show where the band search ends at this trim."""
    spans = [trim.Span(decks.Codes(coarse=band.coarse, fine=fine, dac=dac, ratio=RATIO), band.hz,
                       cycles=LOCATE_CYCLES, skip=1, tag=("locate", fine)) for fine in LOCATE_CODES]
    if neighbours:
        spans += [trim.Span(decks.Codes(coarse=coarse, fine=128, dac=dac, ratio=RATIO), band.hz * (1 - 0.05 * side),
                            cycles=LOCATE_CYCLES, skip=1, tag=("mid", coarse))
                  for side, coarse in ((-1, band.coarse - 1), (1, band.coarse + 1)) if 0 <= coarse <= 31]
    return spans


def searched_coarse(located, coarse, target):
    """The band search's result at this trim, from mid-code frequencies of the band and its neighbours.

    The search keeps the largest code still faster than the target, and the
    band at mid-scale gate bias is at most one away from it.
    """
    mid = {span.tag[1]: window.hz for span, window in located if span.tag[0] == "mid"}
    mid[coarse] = next(window.hz for span, window in located if span.tag == ("locate", 128))
    if mid[coarse] <= target:
        if mid.get(coarse - 1, 0.0) > target:
            return coarse - 1
        raise RuntimeError(f"no band near {coarse} is faster than {target / 1e6:.3f} MHz at mid fine code")
    if mid.get(coarse + 1, 0.0) > target:
        return coarse + 1
    return coarse


def estimate_fine(located, target):
    """Fractional fine code where the located frequencies meet TARGET, or None outside the band."""
    points = sorted((span.tag[1], window.hz) for span, window in located if span.tag[0] == "locate")
    codes = [code for code, _ in points]
    hz = [value for _, value in points]
    if len(points) < 2 or any(later >= earlier for earlier, later in zip(hz, hz[1:])):
        raise RuntimeError(f"fine code does not lower the frequency: {points}")
    if not hz[-1] <= target <= hz[0]:
        return None
    return float(np.interp(-target, [-value for value in hz], codes))


def preset_runs(band, dac, fine):
    """pb low and high at the fine codes around FINE, as the loop's own chain runs them."""
    low = int(min(max(round(fine) - PRESET_SPREAD, 0), 255 - 2 * PRESET_SPREAD))
    return [(decks.Codes(coarse=band.coarse, fine=code, dac=dac, ratio=RATIO, pb=pb), None)
            for code in range(low, low + 2 * PRESET_SPREAD + 1) for pb in (0, 1)]


def preset_from(runs, hz, target):
    """Fractional fine code whose pb-averaged frequency meets TARGET, the mean fine LSB and the pb step.

    Neighbouring codes are interpolated linearly, which is the mean frequency
    the modulator gives when it dithers between them. The LSB and the pb step
    are means over the table, since a single step of the fine bank can be far
    from its mean.
    """
    table = {}
    for (codes, _), value in zip(runs, hz):
        table.setdefault(codes.fine, {})[codes.pb] = value
    codes = sorted(table)
    if any(set(table[code]) != {0, 1} for code in codes) or len(codes) < 2:
        raise RuntimeError(f"the preset table lacks a pb state: {table}")
    means = [(table[code][0] + table[code][1]) / 2 for code in codes]
    lsb = (means[0] - means[-1]) / (codes[-1] - codes[0]) / target
    if not lsb > 0:
        raise RuntimeError(f"the fine code does not lower the frequency: {dict(zip(codes, means))}")
    step = float(np.mean([table[code][1] - table[code][0] for code in codes])) / target
    for (low, f_low), (high, f_high) in zip(zip(codes, means), zip(codes[1:], means[1:])):
        if f_high < f_low and f_high <= target <= f_low:
            return low + (f_low - target) / (f_low - f_high), lsb, step
    side = 1 if target < min(means) else -1 if target > max(means) else 0
    message = (f"no falling step of fine codes {codes[0]} to {codes[-1]} spans {target / 1e6:.3f} MHz: "
               f"{[round(value / 1e6, 4) for value in means]} MHz")
    if side:
        raise OutsideTable(message, side)
    raise RuntimeError(message)


def presets(header, netlist, folder, target):
    """Band, trim code, fractional fine preset, fine LSB and pb step for the target.

    The trim is the logic's in the band that the band search finds at
    mid-scale gate bias, the band is the one the search then finds at the
    trimmed bias (or its neighbour, where that band's fine range misses the
    target), and the fine preset comes from one table at the loop's own time
    step and settling, placed by a few fine codes measured after the trim.
    """
    table = trim.band_table(header, netlist, folder)
    [band] = trim.bands_for(table, (RATIO,))
    trims, _ = trim.search(header, netlist, folder, [band])
    dac = trims[RATIO].code

    # the trim moves the band by a few percent, so the search is repeated at its code
    table = trim.band_table(header, netlist, folder, name="bands_trimmed", dac=dac)
    [band] = trim.bands_for(table, (RATIO,))
    located = trim.run_spans(header, netlist, folder, "locate", locate_spans(band, dac), trim.step_for(band.hz))
    coarse = searched_coarse(located, band.coarse, target)
    fine = estimate_fine(located, target) if coarse == band.coarse else None
    if fine is None:
        # Where the bands overlap by less than half a span, the band search can end on a band
        # whose fine range stops short of the target, and the logic moves the band by one once
        # the accumulator sits at its end, so the testbench takes that neighbour.
        if coarse == band.coarse:
            lowest = min(window.hz for span, window in located if span.tag[0] == "locate")
            coarse += 1 if target < lowest else -1
        band.coarse = coarse
        located = trim.run_spans(header, netlist, folder, "locate_moved", locate_spans(band, dac, False),
                                 trim.step_for(band.hz))
        fine = estimate_fine(located, target)
        if fine is None:
            raise RuntimeError(f"{target / 1e6:.3f} MHz lies outside the fine range of band {band.coarse} "
                               f"and of the band the search ends on")
    for attempt in range(3):
        runs = preset_runs(band, dac, fine)
        hz = decks.frequencies(header, netlist, folder, runs, name=f"presets_{attempt}", cycles=RATIO, skip=1,
                               slowest=target / trim.MARGIN, start=trim.START, step=STEP, dac_settle=0.0,
                               rail_settle=0.0, node=("a_p", "a_n"), exact=True)
        try:
            preset, lsb, dfp = preset_from(runs, hz, target)
            return band.coarse, dac, trims[RATIO].fail, preset, lsb, dfp
        except OutsideTable as error:
            # the located estimate missed by more than the table's spread, so the table moves on
            fine += (2 * PRESET_SPREAD + 1) * error.side
    raise RuntimeError(f"no preset table around fine code {fine:.1f} spans {target / 1e6:.3f} MHz")


class OutsideTable(RuntimeError):
    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


def loop_deck(header, netlist, presets, logic, reference):
    vdd = decks.corner_vdd()
    codes = decks.Codes(coarse=presets["coarse"], dac=presets["dac"], ratio=RATIO)
    lines = ["* cuave closed loop", include_lines(header, netlist, ["analog/mmd.sp"])]
    lines += [f"vsup vdd 0 dc {vdd}", "ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})"]
    lines += [line for line in decks.static_codes(codes) if not line.startswith(("vf", "vpb"))]
    lines += decks.dco_chain(pb="bb")
    lines += [reference, "rref ref_src ref_in 50", "xref vdd 0 ref_in ref_buf refbuf",
              "xpd vdd 0 ref_buf div bb bbpd", logic]
    # ngspice cuts trtol to 1 for any XSPICE device, which quadruples the run;
    # the logic only moves once a reference cycle, so the analog default stands
    lines.append(".option xtrtol=7")
    return lines


def reference_source(delay, node="ref_src"):
    period = 1 / REFERENCE_HZ
    return (f"v{node} {node} 0 pulse(0 {{vdd}} {delay:.6e} 200p 200p "
            f"{period / 2 - 200e-12:.6e} {period:.6e})")


def first_edges(header, netlist, folder, presets, logic):
    """Divider edges with the reference held low, and the reference buffer's delay."""
    held = "vref_src ref_src 0 dc 0"
    probe = [reference_source(20e-9, node="probe_src"), "rprobe probe_src probe_in 50",
             "xprobe vdd 0 probe_in probe_out refbuf", "cprobe probe_out 0 5f"]
    lines = loop_deck(header, netlist, presets, logic, held) + probe
    stop = 4.2 / REFERENCE_HZ
    body = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            f"tran 10p {stop:.4g} 0 {STEP:.3e}", "wrdata first_edges.txt v(div) v(probe_in) v(probe_out)"]
    run("\n".join(lines) + "\n" + control("\n".join(body)) + "\n.end\n", "first_edges", folder)
    wave = read_wrdata(Path(folder) / "first_edges.txt")
    vdd = decks.corner_vdd()
    div = measure.crossings(wave["time"], wave["v(div)"], vdd / 2, "rise")
    source = measure.crossings(wave["time"], wave["v(probe_in)"], vdd / 2, "rise")
    buffered = measure.crossings(wave["time"], wave["v(probe_out)"], vdd / 2, "rise")
    if len(div) < 3 or not len(source) or not len(buffered):
        raise RuntimeError(f"too few edges before the loop starts: div {len(div)}")
    return div, buffered[0] - source[0]


def closed_loop(header, netlist, folder, presets, logic, delay):
    stop = delay + (CYCLES + 0.5) / REFERENCE_HZ
    lines = loop_deck(header, netlist, presets, logic, reference_source(delay))
    body = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            "save v(ref_buf) v(div) v(bb) " + " ".join(f"v(f{i})" for i in range(8)),
            f"tran 10p {stop:.4g} 0 {STEP:.3e}",
            "wrdata loop.txt v(ref_buf) v(div) v(bb) " + " ".join(f"v(f{i})" for i in range(8))]
    started = time.monotonic()
    log = run("\n".join(lines) + "\n" + control("\n".join(body)) + "\n.end\n", "loop", folder)
    cosim.check_log(log, presets["accumulator"], KI, 0, HOLD_EDGES)
    return read_wrdata(Path(folder) / "loop.txt"), time.monotonic() - started


def fine_codes(wave, instants, vdd):
    codes = []
    for instant in instants:
        index = min(int(wave["time"].searchsorted(instant)), len(wave["time"]) - 1)
        codes.append(sum(1 << bit for bit in range(8) if wave[f"v(f{bit})"][index] > vdd / 2))
    return codes


def settle_and_hold(errors, band=SETTLE_BAND, cycles=HOLD_CYCLES):
    """First settled cycle and the last CYCLES errors.

    Settling is judged about the lock point, which sits at the detector's own
    offset; a loop that never settles gives the number of errors.
    """
    hold = errors[-cycles:]
    try:
        return measure.settled_index(errors - hold.mean(), band), hold
    except measure.NotSettled:
        return len(errors), hold


def main():
    header, netlist, folder = corner()
    vdd = decks.corner_vdd()
    target = RATIO * REFERENCE_HZ
    started = time.monotonic()

    coarse, dac, failed, fine, lsb, dfp = presets(header, netlist, folder, target)
    settings = {"coarse": coarse, "dac": dac, "accumulator": round(fine * FRACTION)}
    logic = cosim.build(folder, settings["accumulator"], KI, 0, HOLD_EDGES)
    search_seconds = time.monotonic() - started

    # reference placed START_ERROR behind the third divider edge
    div, buffer_delay = first_edges(header, netlist, folder, settings, logic)
    delay = div[2] - START_ERROR - buffer_delay - 100e-12

    wave, loop_seconds = closed_loop(header, netlist, folder, settings, logic, delay)
    ref = measure.crossings(wave["time"], wave["v(ref_buf)"], vdd / 2, "rise")
    div = measure.crossings(wave["time"], wave["v(div)"], vdd / 2, "rise")
    instants, errors = measure.phase_pairs(ref, div)
    codes = fine_codes(wave, instants + 0.5 / REFERENCE_HZ, vdd)

    with open(Path(folder) / "loop_phase.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "error_s", "fine_code"])
        writer.writerows(zip(instants, errors, codes))

    if len(errors) < HOLD_CYCLES + 10:
        raise RuntimeError(f"only {len(errors)} reference edges paired with the divider")
    settle, hold = settle_and_hold(errors)
    locked = float(np.mean(codes[-HOLD_CYCLES:]))

    print(f"trim code {dac}{' (trim failed)' if failed else ''}, band {coarse}, fine preset {fine:.2f}, "
          f"fine code held {locked:.2f}, fine lsb {lsb * 1e6:.0f} ppm, pb step {dfp * 1e6:.0f} ppm")
    print(f"start_err_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"hold_pp_ps = {measure.peak_to_peak(hold) * 1e12:.2f}")
    print(f"hold_mean_ps = {hold.mean() * 1e12:.2f}")
    print(f"settle_cycles = {settle}")
    print(f"cycles_after_settle = {len(errors) - settle}")
    print(f"preset_err_ppm = {preset_error_ppm(fine, locked, lsb):.1f}")
    print(f"dfp_ppm = {dfp * 1e6:.1f}")
    print(f"search_minutes = {search_seconds / 60:.2f}")
    print(f"loop_minutes = {loop_seconds / 60:.2f}")
    # a loop that settles late is a measured miss of the hold row, not a failed run
    if len(errors) - settle < HOLD_CYCLES:
        print(f"settled after {settle} of {len(errors)} cycles, fewer than {HOLD_CYCLES} held")
    return 0


def preset_error_ppm(preset, locked, lsb):
    """Frequency of the preset against the locked one, in ppm; positive when the preset runs fast.

    A higher fine code is slower, so a preset below the held code is fast.
    """
    return 1e6 * (locked - preset) * lsb


if __name__ == "__main__":
    sys.exit(main())
