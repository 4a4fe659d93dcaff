#!/usr/bin/env python3
"""Clock TIE of the transistor DCO and output buffer after trim, with a sine on vdd ahead of the rail switch."""

import argparse
import csv
import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.append(str(Path(__file__).resolve().parent.parent / "model"))

import decks  # noqa: E402
import gain_rule  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from spice import control, corner, include_lines, read_wrdata, run, transient  # noqa: E402

RATIO = 12
AMPLITUDE = 0.010
# the supply grid's resistance in front of the IP's vdd pin
SOURCE_OHMS = 1.0

# each tone settles for a part of its period and is then timed over whole periods
TONE = (10e6, 50e-9, 2)
SLOW_TONE = (1e6, 100e-9, 1)
START = 40e-9


def sine(frequency, begin, length, nominal, points_per_period=40):
    """PWL points of a sine about NOMINAL from BEGIN for LENGTH seconds, starting at zero phase."""
    count = int(np.ceil(length * frequency * points_per_period))
    times = begin + np.arange(count + 1) * length / count
    return [(float(time), float(nominal + AMPLITUDE * np.sin(2 * np.pi * frequency * (time - begin))))
            for time in times]


def schedule(nominal, tones=(TONE,)):
    """Supply points of the whole run and the window of each tone that is timed."""
    points = [(0.0, nominal)]
    windows = []
    clock = START
    for frequency, settle, periods in tones:
        length = settle + periods / frequency
        points += [point for point in sine(frequency, clock, length, nominal) if point[0] > points[-1][0]]
        windows.append((frequency, clock + settle, clock + length))
        clock += length
    return points, windows, clock


def edges_in(edges, begin, end):
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < 3:
        raise RuntimeError(f"{inside.size} clock edges between {begin:.4g} and {end:.4g} s")
    return inside


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow-tone", action="store_true", help="add the 1 MHz tone after the 10 MHz one")
    tones = (TONE, SLOW_TONE) if parser.parse_args().slow_tone else (TONE,)
    header, netlist, folder = corner()
    vdd = decks.corner_vdd()

    table = trim.band_table(header, netlist, folder)
    [band] = trim.bands_for(table, (RATIO,))
    trims, _ = trim.search(header, netlist, folder, [band])
    found = trims[RATIO]
    # the units that tracking switches in this band, held with pb low
    codes = dataclasses.replace(band.codes(found.code), prop=gain_rule.read_table()[band.coarse])

    points, windows, stop = schedule(vdd, tones)
    step = trim.step_for(band.hz)
    lines = ["* cuave supply tone", include_lines(header, netlist, ["analog/mmd.sp"]), decks.kit_cell()]
    lines += [f"vtone tone 0 {decks.pwl(points)}", f"rsource tone vdd {SOURCE_OHMS}", *decks.enable()]
    lines += decks.static_codes(codes) + decks.dco_chain()
    body = transient("supply", ["v(clk)", "v(a_p)", "v(a_n)", "v(vrail)", "v(vdd)"], step, stop)
    run("\n".join(lines) + "\n" + control("\n".join(body)) + "\n.end\n", "supply", folder)

    wave = read_wrdata(Path(folder) / "supply.txt")
    clock = measure.crossings(wave["time"], wave["v(clk)"], vdd / 2, "rise")
    ring = measure.crossings(wave["time"], wave["v(a_p)"] - wave["v(a_n)"], 0.0, "rise")
    rows = []
    figures = {}
    for frequency, begin, end in windows:
        clk_tie = measure.tie_pp(edges_in(clock, begin, end))
        ring_tie = measure.tie_pp(edges_in(ring, begin, end))
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        rail_pp = float(np.ptp(wave["v(vrail)"][inside]))
        rows.append((frequency, clk_tie, ring_tie, rail_pp))
        figures[frequency] = clk_tie

    with open(Path(folder) / "supply.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["tone_hz", "clk_tie_pp_s", "ring_tie_pp_s", "vrail_pp_v"])
        writer.writerows(rows)

    for frequency, clk_tie, ring_tie, rail_pp in rows:
        print(f"{frequency / 1e6:g} MHz tone: clk TIE {clk_tie * 1e12:.2f} ps pp, ring TIE {ring_tie * 1e12:.2f} ps pp, "
              f"vrail {rail_pp * 1e3:.1f} mV pp")
    print(f"trim: band {band.coarse} of N = {RATIO}, code {found.code}{' (trim failed)' if found.fail else ''}, "
          f"{codes.prop} proportional units held with pb low")
    print(f"tie_pp_ps = {figures[TONE[0]] * 1e12:.2f}")
    if SLOW_TONE[0] in figures:
        print(f"tie_1mhz_pp_ps = {figures[SLOW_TONE[0]] * 1e12:.2f}")
    print(f"trim_code = {found.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
