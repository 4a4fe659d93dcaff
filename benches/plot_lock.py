#!/usr/bin/env python3
"""Phase error and fine code of a loop run, from the cycle table that the run writes."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(table, output, title):
    path = Path(table)
    if not path.exists():
        raise SystemExit(f"no {path}: run the loop testbench first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} is empty")
    cycles = range(len(rows))
    errors = [float(row["error_s"]) * 1e12 for row in rows]
    codes = [int(row["fine_code"]) for row in rows]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    upper.plot(cycles, errors, ".-", markersize=3, linewidth=0.8)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("divider - reference (ps)")
    upper.set_title(title)
    lower.step(cycles, codes, where="post", linewidth=0.8)
    lower.set_ylabel("fine code")
    lower.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py CYCLES.csv OUTPUT.png TITLE")
    main(*sys.argv[1:])
