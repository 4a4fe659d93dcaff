"""Shared pieces of the block testbenches: decks, corner files and levels."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402

ANALOG = spice.ROOT / "analog"


def arguments(description, cells, parents=(), options=()):
    """Header, cell files and run folder, from the command line or from signoff.

    PARENTS are cells that are never listed leaves (mmd), so they are read from
    the analog folder after the leaf netlist in either case. OPTIONS are a
    testbench's own (flag, keyword arguments) pairs.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    for flag, settings in options:
        parser.add_argument(flag, **settings)
    args = parser.parse_args()
    if not args.header:
        parser.error("no corner header: give --header or run through signoff")
    if not args.out:
        parser.error("no run folder: give --out or run through signoff")
    # ngspice runs in the output folder, so every path is made absolute
    files = [Path(args.header).resolve()]
    files += [Path(args.netlist).resolve()] if args.netlist else [ANALOG / f"{cell}.sp" for cell in cells]
    files += [ANALOG / f"{cell}.sp" for cell in parents]
    for path in files:
        if not path.exists():
            parser.error(f"{path} does not exist")
    args.includes = "\n".join(f".include {path}" for path in files)
    args.header = files[0]
    args.out = Path(args.out).resolve()
    return args


def level_at(time, value, instants):
    """Waveform values at the given instants, by interpolation."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("instant outside the simulated time")
    return np.interp(instants, time, value)


def report(figures):
    """Print figures as 'name = number' lines, the form signoff reads."""
    for name, number in figures.items():
        if not np.isfinite(number):
            raise spice.SpiceError(f"figure {name} is not a number")
        print(f"{name} = {number:.6g}")
