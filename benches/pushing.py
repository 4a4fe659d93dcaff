#!/usr/bin/env python3
"""Supply pushing of the transistor DCO after trim, with vdd driven ahead of the rail switch."""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from spice import corner  # noqa: E402

COARSE = 16
FINE = 128
RATIO = 14
SWEEP_MV = range(-50, 51, 10)
STEP = 20e-12
CYCLES = 20
# vg follows a supply step through the ladder with a time constant near 15 ns
RAIL_SETTLE = 60e-9


def main():
    header, netlist, folder = corner()
    vdd = decks.corner_vdd()

    trimmed = trim.search(header, netlist, folder, coarse=COARSE, fine=FINE, ratio=RATIO)

    # supply sweep at the middle level
    codes = decks.Codes(coarse=COARSE, fine=FINE, dac=trimmed["code"], ratio=RATIO)
    supplies = [round(vdd + millivolts / 1000, 4) for millivolts in SWEEP_MV]
    runs = [(codes, supply) for supply in supplies]
    points = trim.rail_runs(header, netlist, folder, "pushing", runs, 0.9 * trimmed["f_middle_hz"],
                            STEP, CYCLES, RAIL_SETTLE)
    hz = [point.hz for point in points]
    slopes = measure.pushing(supplies, hz, vdd)

    with open(Path(folder) / "pushing.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vdd_v", "vrail_v", "f_hz", "pushing_to_next"])
        for index, (supply, point) in enumerate(zip(supplies, points)):
            slope = slopes[index] if index < len(slopes) else ""
            writer.writerow([supply, point.rail, point.hz, slope])

    lower, middle, upper = trimmed["rail_v"]
    print(f"trim search: code {trimmed['code']} after {len(trimmed['steps'])} codes "
          f"in {trimmed['seconds']:.0f} s, rail {1e3 * lower:.1f} / {1e3 * middle:.1f} / {1e3 * upper:.1f} mV")
    print(f"sweep: {hz[0] / 1e6:.3f} to {hz[-1] / 1e6:.3f} MHz over vdd {supplies[0]} to {supplies[-1]} V")
    print(f"pushing_max = {float(np.abs(slopes).max()):.4f}")
    print(f"trim_code = {trimmed['code']}")
    print(f"trim_fail = {int(trimmed['fail'])}")
    print(f"null_offset_mv = {trimmed['null_offset_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
