#!/usr/bin/env python3
"""Testbench of the trim DAC: range, linearity, source impedance and power over every code."""

import re

import numpy as np

from common import arguments, report, spice
import decks  # noqa: E402

CODES = 128
# the rail sits about this far under vdd in the middle level of rail_switch
RAIL_DROP = 0.05
TEST_CURRENT = 1e-7
NUMBER = r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^(code|loaded) (\d+) ((?:{NUMBER}) {NUMBER}|{NUMBER})$")
RESULTS = "dac_results.txt"


def linearity(volts):
    """LSB, DNL of every step in LSB, and whether the output rises at every code."""
    values = np.asarray(volts, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise ValueError("the DAC outputs must be a finite vector of at least three codes")
    lsb = (values[-1] - values[0]) / (values.size - 1)
    if not lsb > 0:
        raise ValueError(f"the DAC output does not rise from the first code to the last ({lsb!r} V a code)")
    steps = np.diff(values)
    return lsb, steps / lsb - 1, bool(np.all(steps > 0))


def deck(includes, supply, rail, name):
    """Every code at the operating point, unloaded and with TEST_CURRENT drawn from vg.

    The results go to their own file, because ngspice writes its gmin-stepping
    notes into the log in the middle of an echo line.
    """
    lines = [
        "trim dac testbench",
        includes,
        decks.kit_cell(),
        f"vsup vdd 0 dc {supply}",
        f"vrail vrail 0 dc {rail}",
        "xdac vrail 0 d6 d5 d4 d3 d2 d1 d0 vg trim_dac",
        "itest 0 vg dc 0",
    ]
    for bit in range(7):
        lines += decks.driven(f"d{bit}", f"dc {supply}")
    body = []
    for code in range(CODES):
        body += [f"alter vd{bit} = {0 if code >> bit & 1 else supply}" for bit in range(7)]
        body += ["alter itest dc = 0", "op", f"echo code {code} $&v(vg) $&i(vrail) >> {RESULTS}",
                 f"alter itest dc = {TEST_CURRENT}", "op", f"echo loaded {code} $&v(vg) >> {RESULTS}"]
    return "\n".join(lines + [spice.control("\n".join(body)), ".end", ""])


def parse(text):
    """Output, rail current and loaded output of every code, one result a line."""
    table = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            raise spice.SpiceError(f"unreadable result line {line!r}")
        kind, code, values = match.group(1), int(match.group(2)), match.group(3).split()
        if ("volts" if kind == "code" else "loaded") in table.get(code, {}):
            raise spice.SpiceError(f"code {code} has two {kind} results")
        if kind == "code":
            table.setdefault(code, {}).update(volts=float(values[0]), current=-float(values[1]))
        else:
            table.setdefault(code, {}).update(loaded=float(values[0]))
    missing = [code for code in range(CODES) if len(table.get(code, {})) != 3]
    if missing:
        raise spice.SpiceError(f"no complete result for codes {missing[:8]}")
    return [table[code] for code in range(CODES)]


def main():
    args = arguments(__doc__, ["trim_dac"])
    supply = None
    for line in open(args.header):
        if line.strip().lower().startswith(".param vdd"):
            supply = float(line.split("=")[1])
    if supply is None:
        raise spice.SpiceError(f"{args.header} sets no vdd")
    rail = supply - RAIL_DROP

    results = args.out / RESULTS
    results.unlink(missing_ok=True)
    spice.run(deck(args.includes, supply, rail, "dac"), "dac", args.out)
    rows = parse(results.read_text())
    volts = np.array([row["volts"] for row in rows])
    impedance = np.array([(row["loaded"] - row["volts"]) / TEST_CURRENT for row in rows])
    figures = {
        "low_share": volts[0] / rail,
        "high_share": volts[-1] / rail,
        "monotonic": float(np.all(np.diff(volts) > 0)),
        "source_kohm_max": impedance.max() / 1e3,
        "source_worst_code": float(impedance.argmax()),
        "power_uw": max(row["current"] for row in rows) * rail * 1e6,
    }

    # a ladder that falls from code 0 to code 127 has no lsb to measure its steps by
    if volts[-1] > volts[0]:
        lsb, dnl, _ = linearity(volts)
        figures.update({"lsb_mv": lsb * 1e3, "dnl_min": dnl.min(), "dnl_max": dnl.max()})
    else:
        print(f"note: the output falls from {volts[0]:.4f} V at code 0 to {volts[-1]:.4f} V at code "
              f"{CODES - 1}, so no lsb or dnl is printed")
    report(figures)

if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        raise SystemExit(f"dac testbench failed: {error}")
