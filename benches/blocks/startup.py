#!/usr/bin/env python3
"""Testbench of the DCO's start: frequency drift after en rises, and how vg settles."""

import sys

import numpy as np

from common import ANALOG, arguments, report, spice

sys.path.insert(0, str(ANALOG.parent / "benches"))

import decks  # noqa: E402
import measure  # noqa: E402

STOP = 1e-6
FIRST = 100e-9
WINDOW = 100e-9
STEPS_PER_CYCLE = 50
# the N = 13 band and its trim code at tt
COARSE = 13
DAC = 54
CELLS = ["dco_core", "coarse_bank", "fine_bank", "trim_dac", "rail_switch", "ring_load"]


def drift(edges, first=FIRST, window=WINDOW):
    """Frequency of each WINDOW from FIRST on, and the largest change from the first window, relative."""
    times = measure.increasing("edges", edges, 3)
    starts = np.arange(first, times[-1] - window + 1e-15, window)
    if starts.size < 2:
        raise ValueError(f"edges end at {times[-1]!r} s, too early for two windows after {first!r} s")
    hz = []
    for start in starts:
        inside = times[(times >= start) & (times <= start + window)]
        if inside.size < 3:
            raise ValueError(f"fewer than two cycles in the window at {start!r} s")
        hz.append((inside.size - 1) / (inside[-1] - inside[0]))
    hz = np.array(hz)
    return hz, float(np.max(np.abs(hz / hz[0] - 1)))


def main():
    args = arguments(__doc__, CELLS)
    supply = None
    for line in open(args.header):
        if line.strip().lower().startswith(".param vdd"):
            supply = float(line.split("=")[1])
    if supply is None:
        raise spice.SpiceError(f"{args.header} sets no vdd")
    codes = decks.Codes(coarse=COARSE, fine=128, dac=DAC, ratio=13)
    step = 1 / (STEPS_PER_CYCLE * 760e6)
    lines = ["dco start testbench", args.includes, decks.kit_cell(), f"vsup vdd 0 dc {supply}", *decks.enable()]
    lines += decks.static_codes(codes) + decks.dco_chain(buffer=False)
    body = f"""
tran {step:.4e} {STOP:.4e} 0 {step:.4e}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata startup.txt v(a_p) v(a_n) v(vg)
"""
    spice.run("\n".join(lines + [spice.control(body), ".end", ""]), "startup", args.out)
    wave = spice.read_wrdata(args.out / "startup.txt")
    edges = measure.crossings(wave["time"], wave["v(a_p)"] - wave["v(a_n)"], 0.0, "rise")
    hz, worst = drift(edges)
    time = wave["time"]
    settled = np.mean(wave["v(vg)"][time > STOP - WINDOW])
    early = [float(np.mean(wave["v(vg)"][(time > at) & (time < at + 2e-9)])) for at in (2e-9, 10e-9, 50e-9)]
    for index, value in enumerate(hz):
        print(f"window {index}: {value / 1e6:.4f} MHz")
    report({
        "startup.drift_max": worst,
        "startup.drift_end": float(hz[-1] / hz[0] - 1),
        "startup.vg_mv": settled * 1e3,
        "startup.vg_2ns_mv": (early[0] - settled) * 1e3,
        "startup.vg_10ns_mv": (early[1] - settled) * 1e3,
        "startup.vg_50ns_mv": (early[2] - settled) * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        raise SystemExit(f"startup testbench failed: {error}")
