#!/usr/bin/env python3
"""Closed loop on transistors: preset search, start phase, lock and hold."""

import csv
import sys
import time
from pathlib import Path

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


def band_search(header, netlist, folder, target, dac):
    """Largest coarse code whose mid-code frequency lies above the target, by binary search."""
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        # a coarse step is several percent, so a short settle will do here
        frequency = decks.frequencies(
            header, netlist, folder, [(decks.Codes(coarse=trial, dac=dac, ratio=RATIO), None)],
            name=f"band_{trial}", step=STEP, start=30e-9)[0]
        if frequency > target:
            code = trial
    return code


def mean_codes(header, netlist, folder, target, bands, dac, low, high, name):
    """Fractional fine code in each band, interpolated between LOW and HIGH, where
    the mean of the pb states meets the target, and the pb step there."""
    runs = [(decks.Codes(coarse=band, fine=fine, dac=dac, ratio=RATIO, pb=pb), None)
            for band in bands for fine in (low, high) for pb in (0, 1)]
    found = decks.frequencies(header, netlist, folder, runs, name=name, step=STEP)
    result = []
    for index, band in enumerate(bands):
        pb0_low, pb1_low, pb0_high, pb1_high = found[4 * index:4 * index + 4]
        mean_low, mean_high = (pb0_low + pb1_low) / 2, (pb0_high + pb1_high) / 2
        if not mean_high < mean_low:
            raise RuntimeError(f"fine code does not lower the frequency in band {band}")
        code = low + (high - low) * (mean_low - target) / (mean_low - mean_high)
        step = (pb1_low - pb0_low + pb1_high - pb0_high) / 2 / target
        result.append((code, step))
    return result


def fine_preset(header, netlist, folder, target, coarse, dac):
    """Band, fractional fine code and pb step for the target.

    The target lies between the mid codes of COARSE and the next band, so both
    are measured and the band whose fine code lands nearer mid-range is kept.
    The code is then measured again four codes either side, because the fine
    bank's steps are not equal over its range.
    """
    bands = [band for band in (coarse, coarse + 1) if band <= 31]
    estimates = mean_codes(header, netlist, folder, target, bands, dac, 96, 160, "fine_bands")
    _, band, estimate = min((abs(code - 128), band, code) for band, (code, _) in zip(bands, estimates))
    low = int(min(max(round(estimate) - 4, 0), 247))
    [(code, step)] = mean_codes(header, netlist, folder, target, [band], dac, low, low + 8, "fine_local")
    if not 8 <= code <= 247:
        raise RuntimeError(f"target {target / 1e6:.3f} MHz needs fine code {code:.1f} in band {band}")
    return band, code, step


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

    # presets by a short search on the transistor DCO
    trimmed = trim.search(header, netlist, folder)
    dac = trimmed["code"]
    coarse, fine, dfp = fine_preset(header, netlist, folder, target,
                                    band_search(header, netlist, folder, target, dac), dac)
    presets = {"coarse": coarse, "dac": dac, "accumulator": round(fine * FRACTION)}
    logic = cosim.build(folder, presets["accumulator"], KI, 0, HOLD_EDGES)
    search_seconds = time.monotonic() - started

    # reference placed START_ERROR behind the third divider edge
    div, buffer_delay = first_edges(header, netlist, folder, presets, logic)
    delay = div[2] - START_ERROR - buffer_delay - 100e-12

    wave, loop_seconds = closed_loop(header, netlist, folder, presets, logic, delay)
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

    print(f"trim code {dac}, band {coarse}, fine preset {fine:.2f}, pb step {dfp * 1e6:.0f} ppm")
    print(f"start_err_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"hold_pp_ps = {measure.peak_to_peak(hold) * 1e12:.2f}")
    print(f"hold_mean_ps = {hold.mean() * 1e12:.2f}")
    print(f"settle_cycles = {settle}")
    print(f"cycles_after_settle = {len(errors) - settle}")
    print(f"search_minutes = {search_seconds / 60:.2f}")
    print(f"loop_minutes = {loop_seconds / 60:.2f}")
    # a loop that settles late is a measured miss of the hold row, not a failed run
    if len(errors) - settle < HOLD_CYCLES:
        print(f"settled after {settle} of {len(errors)} cycles, fewer than {HOLD_CYCLES} held")
    return 0


if __name__ == "__main__":
    sys.exit(main())
