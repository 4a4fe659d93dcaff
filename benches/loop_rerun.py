#!/usr/bin/env python3
"""The transistor run's figures and the model's comparison again, from a finished loop run folder.

No simulator runs. The folder must hold the transistor run's waveform, the
DCO table, the detector and the run state that the loop testbench wrote.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
from model.dco import Dco  # noqa: E402
from spice import read_wrdata  # noqa: E402


def rerun(run_folder, out_folder, table=None):
    run_folder = Path(run_folder)
    dco = Dco.from_file(table or run_folder / "dco_table.toml")
    detector = loop.read_detector(run_folder)
    preset, edges, vdd = loop.read_state(run_folder)
    wave = read_wrdata(run_folder / "transistor.txt")
    Path(out_folder).mkdir(parents=True, exist_ok=True)
    loop.transistor_figures(wave, edges, out_folder, dco, detector, preset, loop.RATIO * loop.REFERENCE_HZ, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", help="folder of a loop testbench run at one corner")
    parser.add_argument("out_folder", help="folder for the cycle table that the figures write")
    parser.add_argument("--table", help="a DCO table to compare with instead of the run's own")
    arguments = parser.parse_args(argv)
    rerun(arguments.run_folder, arguments.out_folder, arguments.table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
