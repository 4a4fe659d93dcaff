#!/usr/bin/env python3
"""Testbench of the output buffer and the multi-modulus divider."""

import numpy as np

from common import arguments, report, spice
import decks  # noqa: E402
import measure  # noqa: E402

RATIOS = (12, 13, 14, 15)
LOCK_FREQUENCY = 720e6
RING_SWING = 1.75
CLOCK_LOAD = "100f"
DIV_LOAD = "10f"
MINIMUM_PERIODS = 2
TOLERANCE = 0.1

# the first edge can come anywhere in the first cycle, so this leaves two whole periods at N = 15
RUN_CYCLES = (MINIMUM_PERIODS + 2) * max(RATIOS)

# an edge count needs fewer steps than a frequency reading
STEPS_PER_CYCLE = 20

# 0.2 GHz grid plus 1.2 times the fastest band at ss, tt and ff
SWEEP = tuple(sorted({*np.round(np.arange(0.4e9, 2.41e9, 0.2e9), -6), 1.25e9, 1.6e9, 2.0e9}))


def divides(edges, frequency, ratio):
    """True when every period between rising EDGES after the first is RATIO input periods.

    The first period is left out because it starts from the operating point. Fewer than
    MINIMUM_PERIODS after it means the divider stalled, which is a failure at this
    frequency and not an error. Edges that are not finite or not increasing raise ValueError.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("divider edges must be a finite, increasing vector")
    if not (np.isfinite(frequency) and frequency > 0) or ratio < 2:
        raise ValueError("frequency and ratio must be positive")
    periods = np.diff(edges)[1:] * frequency
    if periods.size < MINIMUM_PERIODS:
        return False
    return bool(np.all(np.abs(periods - ratio) < TOLERANCE))


def highest_working(results, sweep=SWEEP, ratios=RATIOS):
    """Per ratio, the highest swept frequency at and below which every point divided right.

    A point above the first failure does not count. A ratio that fails at the lowest
    frequency, or a sweep without its lowest point, raises ValueError.
    """
    highest = {}
    for ratio in ratios:
        best = None
        for frequency in sorted(sweep):
            if frequency not in results or not results[frequency][ratio]:
                break
            best = frequency
        if best is None:
            raise ValueError(f"N = {ratio} does not divide at {min(sweep) / 1e6:.0f} MHz")
        highest[ratio] = best
    return highest


def dividers(clock):
    lines = []
    for index, ratio in enumerate(RATIOS):
        code = ratio - 8
        lines += [decks.tied(f"p{index}_{bit}", code >> bit & 1, "vdivider") for bit in (2, 1, 0)]
        lines.append(f"xdivider{index} vdivider 0 {clock} p{index}_2 p{index}_1 p{index}_0 div{index} mmd")
        lines.append(f"cdiv{index} div{index} 0 {DIV_LOAD}")
    return lines


def div_vectors():
    return " ".join(f"v(div{index})" for index in range(len(RATIOS)))


def check_ratios(wave, supply, frequency):
    result = {}
    for index, ratio in enumerate(RATIOS):
        edges = measure.crossings(wave["time"], wave[f"v(div{index})"], supply / 2, "rise")
        result[ratio] = divides(edges, frequency, ratio)
    return result


def buffered_run(args, supply):
    """The chain as it sits in the loop, with a ring-like sine on the buffer input."""
    period = 1 / LOCK_FREQUENCY
    stop = RUN_CYCLES * period
    name = "divider_buffered"
    deck = "\n".join([
        "divider testbench, buffered",
        args.includes,
        "vbuffer vbuf 0 dc {vdd}",
        "vdivider vdivider 0 dc {vdd}",
        f"vring ring 0 sin({RING_SWING / 2} {RING_SWING / 2} {LOCK_FREQUENCY:.6e})",
        "xbuffer vbuf 0 ring clk outbuf",
        f"cclk clk 0 {CLOCK_LOAD}",
        *dividers("clk"),
        ".options method=trap",
        spice.control(f"""
tran {period / 50:.4e} {stop:.6e} 0 {period / 50:.4e}
meas tran ibuffer avg i(vbuffer) from={stop / 3:.6e} to={stop:.6e}
meas tran idivider avg i(vdivider) from={stop / 3:.6e} to={stop:.6e}
print ibuffer idivider
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(clk) {div_vectors()}
"""),
        ".end",
        "",
    ])
    log = spice.run(deck, name, args.out)
    values = spice.printed(log)
    wave = spice.read_wrdata(args.out / f"{name}.txt")
    failed = [ratio for ratio, good in check_ratios(wave, supply, LOCK_FREQUENCY).items() if not good]
    if failed:
        raise spice.SpiceError(f"buffered divider does not divide right at N = {failed}")

    # edges of the buffer output after the start-up third
    time, clock = wave["time"], wave["v(clk)"]
    late = time > stop / 3
    rise = np.median(measure.crossings(time[late], clock[late], 0.8 * supply, "rise")[:20]
                     - measure.crossings(time[late], clock[late], 0.2 * supply, "rise")[:20])
    fall = np.median(measure.crossings(time[late], clock[late], 0.2 * supply, "fall")[:20]
                     - measure.crossings(time[late], clock[late], 0.8 * supply, "fall")[:20])
    return values, rise, fall


def sweep_run(args, supply):
    """Every ratio on an ideal clock at every swept frequency, in one ngspice session.

    The clock source is altered between transient runs, and each run's plot is
    destroyed after it is written to keep the session small.
    """
    name = "divider_sweep"
    runs = []
    for index, frequency in enumerate(SWEEP):
        period = 1 / frequency
        edge = period / 5
        runs.append(f"""
alter @vclk[pulse] = [ 0 {supply} 0 {edge:.4e} {edge:.4e} {period * 0.3:.4e} {period:.4e} ]
tran {period / STEPS_PER_CYCLE:.4e} {RUN_CYCLES * period:.6e} 0 {period / STEPS_PER_CYCLE:.4e}
wrdata {name}_{index}.txt {div_vectors()}
destroy all""")
    first = 1 / SWEEP[0]
    deck = "\n".join([
        "divider testbench, frequency sweep",
        args.includes,
        "vdivider vdivider 0 dc {vdd}",
        f"vclk clk 0 pulse(0 {{vdd}} 0 {first / 5:.4e} {first / 5:.4e} {first * 0.3:.4e} {first:.4e})",
        *dividers("clk"),
        ".options method=trap",
        spice.control("set wr_singlescale\nset wr_vecnames\n" + "\n".join(runs)),
        ".end",
        "",
    ])
    spice.run(deck, name, args.out)
    results = {}
    for index, frequency in enumerate(SWEEP):
        wave = spice.read_wrdata(args.out / f"{name}_{index}.txt")
        results[frequency] = check_ratios(wave, supply, frequency)
    return results


def main():
    args = arguments(__doc__, ["outbuf", "div23", "div_retime"], parents=["mmd"])
    supply = None
    for line in open(args.header):
        if line.strip().lower().startswith(".param vdd"):
            supply = float(line.split("=")[1])
    if supply is None:
        raise spice.SpiceError(f"{args.header} sets no vdd")

    values, rise, fall = buffered_run(args, supply)
    results = sweep_run(args, supply)
    highest = highest_working(results)
    for frequency in SWEEP:
        failed = " ".join(str(ratio) for ratio in RATIOS if not results[frequency][ratio]) or "none"
        print(f"sweep {frequency / 1e6:.0f} MHz: failing N {failed}")

    figures = {
        "outbuf.power_uw": -values["ibuffer"] * supply * 1e6,
        "outbuf.rise_ps": rise * 1e12,
        "outbuf.fall_ps": fall * 1e12,
        "mmd.power_uw": -values["idivider"] * supply * 1e6 / len(RATIOS),
    }
    figures.update({f"mmd.fmax_n{ratio}_mhz": highest[ratio] / 1e6 for ratio in RATIOS})
    figures["mmd.fmax_mhz"] = min(highest.values()) / 1e6
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        raise SystemExit(f"divider testbench failed: {error}")
