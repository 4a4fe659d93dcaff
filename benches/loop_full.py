#!/usr/bin/env python3
"""The whole transistor loop for 200 reference cycles from the preset and a start error."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import loop  # noqa: E402
import loop_measure  # noqa: E402
import measure  # noqa: E402
from spice import corner, cpu_seconds  # noqa: E402

# the settling runs took up to 140 cycles from the same start, and 64 more are held
CYCLES = 200


def main():
    header, netlist, folder = corner()
    vdd = decks.corner_vdd()
    target = loop.RATIO * loop.REFERENCE_HZ
    corner_name = os.environ.get("SIGNOFF_CORNER", "corner")

    dco, _, dac = loop.model_blocks(header, netlist, folder)
    preset = loop.presets(header, netlist, folder, dco, dac, target)
    print(f"preset (signoff sim benches/loop_full.toml loop_full --corner {corner_name}): band {preset['coarse']}, "
          f"{preset['units']} units, dac {dac}, fine {preset['fine']:.3f}, fine lsb {preset['lsb'] * 1e6:.0f} ppm, "
          f"pb step {preset['dfp'] * 1e6:.0f} ppm")

    wave, _ = loop.transistor_run(header, netlist, folder, preset, loop.START_ERROR, CYCLES, target, vdd,
                                  name="full", nodes=("ref_buf", "div", "bb"))
    found = loop_measure.cycles(wave, vdd, loop.PERIOD)
    loop.write_cycles(Path(folder) / "loop_phase.csv", found)
    settle, hold = loop_measure.settle_and_hold(found.error, loop.SETTLE_BAND, loop.HOLD_CYCLES)
    print(f"start_err_ps = {abs(found.error[0] - hold.mean()) * 1e12:.2f}")
    print(f"hold_pp_ps = {measure.peak_to_peak(hold) * 1e12:.2f}")
    print(f"hold_mean_ps = {hold.mean() * 1e12:.2f}")
    print(f"settle_cycles = {settle}")
    print(f"slips = {int(np.count_nonzero(found.div_count != 1))}")
    if len(found.error) - settle < loop.HOLD_CYCLES:
        print(f"settled after {settle} of {len(found.error)} cycles, fewer than {loop.HOLD_CYCLES} held")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
