#!/usr/bin/env python3
"""Tuning curves of the transistor DCO, from the dco testbench's dco_table.csv."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FINE_ENDS = (0, 255)


def read_table(path):
    """Frequency in MHz by fine code, each a list ordered by coarse code."""
    if not path.exists():
        raise SystemExit(f"no {path}: run the dco testbench first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} is empty")

    curves = {fine: {} for fine in FINE_ENDS}
    for row in rows:
        try:
            coarse, fine, hz = int(row["coarse"]), int(row["fine"]), float(row["f_hz"])
        except (KeyError, TypeError, ValueError):
            raise SystemExit(f"{path} has an unreadable row: {row}")
        if fine in curves:
            curves[fine][coarse] = hz / 1e6
    for fine, points in curves.items():
        if sorted(points) != list(range(32)):
            raise SystemExit(f"{path} lacks coarse codes at fine {fine}")
    return {fine: [points[code] for code in range(32)] for fine, points in curves.items()}


def main(run_folder, output):
    curves = read_table(Path(run_folder) / "dco_table.csv")
    codes = range(32)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.fill_between(codes, curves[255], curves[0], color="tab:blue", alpha=0.15, linewidth=0)
    axes.plot(codes, curves[0], ".-", markersize=4, linewidth=0.8, label="fine 0")
    axes.plot(codes, curves[255], ".-", markersize=4, linewidth=0.8, label="fine 255")

    # the 576 to 720 MHz locking range
    for mhz in (576, 720):
        axes.axhline(mhz, color="grey", linewidth=0.5, linestyle="--")

    axes.set_xlabel("coarse code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"DCO tuning curves, {Path(run_folder).name}")
    axes.legend()
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_tuning.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
