#!/usr/bin/env python3
"""Supply pushing of the transistor DCO after trim in the band of each N, with vdd driven ahead of the rail switch."""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from spice import corner  # noqa: E402

RATIOS = (12, 13, 14, 15)
SURVEYED = (13,)

# vdd ramps through eleven 10 mV bins centred on -50 to +50 mV
BIN_MV = 10.0
BINS = 11
BIN_CYCLES = 7
LEAD_CYCLES = 2


def sweep_spans(band, code, vdd):
    """A short window at the ramp's start, then the ramp through every bin at the middle rail level."""
    low = vdd - (BINS * BIN_MV / 2) / 1000
    codes = band.codes(code)
    spans = [trim.Span(codes, band.hz, supply=round(low, 6), cycles=LEAD_CYCLES, skip=0, tag="lead")]
    for index in range(BINS):
        begin = low + index * BIN_MV / 1000
        spans.append(trim.Span(codes, band.hz, supply=(round(begin, 6), round(begin + BIN_MV / 1000, 6)),
                               cycles=BIN_CYCLES, skip=0, tag=("bin", index)))
    return spans


def sweep_points(results):
    """Mean rail voltage and frequency of each bin, in ramp order."""
    bins = sorted((span.tag[1], window) for span, window in results
                  if isinstance(span.tag, tuple) and span.tag[0] == "bin")
    if [index for index, _ in bins] != list(range(BINS)):
        raise RuntimeError(f"the sweep returned bins {[index for index, _ in bins]}")
    rails = np.array([window.means["vrail"] for _, window in bins])
    hz = np.array([window.hz for _, window in bins])
    return rails, hz


def null_offset(rails, slopes):
    """Rail voltage where the interval slope changes sign, relative to the middle bin, or None."""
    centres = (rails[1:] + rails[:-1]) / 2
    middle = rails[len(rails) // 2]
    for (left, right), (low, high) in zip(zip(centres, centres[1:]), zip(slopes, slopes[1:])):
        if low == 0:
            return float(left - middle)
        if np.sign(low) != np.sign(high):
            return float(left + (right - left) * low / (low - high) - middle)
    return None


def main():
    header, netlist, folder = corner()
    vdd = decks.corner_vdd()

    table = trim.band_table(header, netlist, folder)
    bands = trim.bands_for(table, RATIOS)
    chosen = [band for band in bands if band.ratio in SURVEYED]
    trims, sweeps = trim.search(header, netlist, folder, bands,
                                extra=lambda band, code: sweep_spans(band, code, vdd), chosen=chosen)

    rows = []
    worst = None
    for band in bands:
        found = trims[band.ratio]
        rails, hz = sweep_points(sweeps[band.ratio])
        slopes = measure.pushing(rails, hz, rails[BINS // 2])
        peak = float(np.abs(slopes).max())
        offset = null_offset(rails, slopes)
        rows += [(band.ratio, band.coarse, found.code, rail, f, slope)
                 for rail, f, slope in zip(rails, hz, list(slopes) + [""])]
        where = "outside the sweep" if offset is None else f"{1e3 * offset:+.1f} mV"
        print(f"N = {band.ratio}: band {band.coarse}, trim code {found.code}"
              f"{' (trim failed)' if found.fail else ''}, pushing {peak:.4f}, "
              f"{hz[0] / 1e6:.3f} to {hz[-1] / 1e6:.3f} MHz over rail {rails[0]:.4f} to {rails[-1]:.4f} V, "
              f"null {where}")
        print(f"pushing_n{band.ratio} = {peak:.4f}")
        print(f"trim_code_n{band.ratio} = {found.code}")
        if offset is not None:
            print(f"null_offset_mv_n{band.ratio} = {1e3 * offset:.2f}")
        if worst is None or peak > worst[0]:
            worst = (peak, band.ratio)

    with open(Path(folder) / "pushing.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ratio", "coarse", "dac", "vrail_v", "f_hz", "pushing_to_next"])
        writer.writerows(rows)

    print(f"pushing_max = {worst[0]:.4f}")
    print(f"pushing_worst_n = {worst[1]}")
    print(f"trim_fail = {int(any(found.fail for found in trims.values()))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
