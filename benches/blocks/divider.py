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

# behind outbuf the operating point fails at fast_hot_low and the chains start from whatever the
# transient op left, which put the first N = 15 edge 15.3 cycles in, so that run is one N = 15 period longer
BUFFERED_CYCLES = RUN_CYCLES + max(RATIOS)

# an edge count needs fewer steps than a frequency reading
STEPS_PER_CYCLE = 20

# trap integration over a step much longer than a gate delay can upset a dynamic node at the
# lower frequencies (a count of 10 for N = 13 at ff and 400 MHz), so the step is also capped
LONGEST_STEP = 25e-12

# below the lowest band of every corner, then 25 MHz steps from 1 to 2.6 GHz
SWEEP = tuple(np.round(np.concatenate([
    [0.25e9, 0.3e9],
    np.arange(0.4e9, 0.95e9, 0.1e9),
    np.arange(1.0e9, 2.6001e9, 25e6),
]), -6))

# transient runs in one ngspice session; the sweep stops after the session in which a ratio first fails
SESSION_RUNS = 8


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


def sessions(sweep, session_runs=SESSION_RUNS):
    """SWEEP in ascending order, cut into lists of at most SESSION_RUNS frequencies."""
    if session_runs < 1:
        raise ValueError("a session needs at least one run")
    ordered = sorted(sweep)
    if not ordered:
        raise ValueError("empty sweep")
    return [ordered[start:start + session_runs] for start in range(0, len(ordered), session_runs)]


def any_failed(results):
    return any(not good for ratios in results.values() for good in ratios.values())


def margin(highest, fmax):
    """Ratio of the highest frequency every N divides at to the DCO's fastest band."""
    if not (np.isfinite(fmax) and fmax > 0) or not (np.isfinite(highest) and highest > 0):
        raise ValueError("the divider's and the DCO's frequencies must be positive")
    return highest / fmax


def transitions(time, wave, supply, edge):
    """20 to 80 % times of every rising or falling EDGE of WAVE, each from its first
    crossing to the next crossing of the other level, so a window that opens inside an
    edge cannot pair the crossings of two different edges.
    """
    first, last = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    starts = measure.crossings(time, wave, first * supply, edge)
    ends = measure.crossings(time, wave, last * supply, edge)
    following = np.searchsorted(ends, starts)
    whole = following < ends.size
    starts, ends = starts[whole], ends[following[whole]]

    # an edge that turns back before the second level is not a transition
    clean = ends[:-1] < starts[1:]
    times = np.append((ends[:-1] - starts[:-1])[clean], ends[-1:] - starts[-1:])
    if times.size == 0:
        raise ValueError(f"no whole {edge} edge between {first:.0%} and {last:.0%} of the supply")
    return times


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
    stop = BUFFERED_CYCLES * period
    name = "divider_buffered"
    deck = "\n".join([
        "divider testbench, buffered",
        args.includes,
        "vbuffer vbuf 0 dc {vdd}",
        "vdivider vdivider 0 dc {vdd}",
        # started at its crest, the run at fast_hot_low took a quarter of the cpu time it took from mid-rail
        f"vring ring 0 sin({RING_SWING / 2} {RING_SWING / 2} {LOCK_FREQUENCY:.6e} 0 0 90)",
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
    rise = np.median(transitions(time[late], clock[late], supply, "rise")[:20])
    fall = np.median(transitions(time[late], clock[late], supply, "fall")[:20])
    return values, rise, fall


def sweep_session(args, supply, frequencies, name):
    """Every ratio on an ideal clock at each of FREQUENCIES, in one ngspice session.

    The clock source is altered between transient runs, and each run's plot is
    destroyed after it is written to keep the session small.
    """
    runs = []
    for index, frequency in enumerate(frequencies):
        period = 1 / frequency
        edge = period / 5
        step = min(period / STEPS_PER_CYCLE, LONGEST_STEP)
        runs.append(f"""
alter @vclk[pulse] = [ 0 {supply} 0 {edge:.4e} {edge:.4e} {period * 0.3:.4e} {period:.4e} ]
tran {step:.4e} {RUN_CYCLES * period:.6e} 0 {step:.4e}
wrdata {name}_{index}.txt {div_vectors()}
destroy all""")
    first = 1 / frequencies[0]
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
    for index, frequency in enumerate(frequencies):
        wave = spice.read_wrdata(args.out / f"{name}_{index}.txt")
        results[frequency] = check_ratios(wave, supply, frequency)
    return results


def sweep_run(args, supply, sweep=SWEEP):
    """Sessions upward through SWEEP until one holds a failing ratio."""
    results = {}
    for index, frequencies in enumerate(sessions(sweep, SESSION_RUNS)):
        results.update(sweep_session(args, supply, frequencies, f"divider_sweep{index}"))
        if any_failed(results):
            break
    return results


def main():
    fmax = ("--fmax-mhz", {"type": float, "help": "the dco testbench's fmax at this corner"})
    args = arguments(__doc__, ["outbuf", "div23", "div_retime"], parents=["mmd"], options=[fmax])
    supply = None
    for line in open(args.header):
        if line.strip().lower().startswith(".param vdd"):
            supply = float(line.split("=")[1])
    if supply is None:
        raise spice.SpiceError(f"{args.header} sets no vdd")

    values, rise, fall = buffered_run(args, supply)
    results = sweep_run(args, supply)
    highest = highest_working(results)
    for frequency in sorted(results):
        failed = " ".join(str(ratio) for ratio in RATIOS if not results[frequency][ratio]) or "none"
        print(f"sweep {frequency / 1e6:.0f} MHz: failing N {failed}")
    every = min(highest.values())
    if not any_failed(results):
        print(f"no ratio failed up to the sweep's top of {max(SWEEP) / 1e6:.0f} MHz")
    print(f"every N from {min(RATIOS)} to {max(RATIOS)} divides up to {every / 1e6:.0f} MHz")

    figures = {
        "outbuf.power_uw": -values["ibuffer"] * supply * 1e6,
        "outbuf.rise_ps": rise * 1e12,
        "outbuf.fall_ps": fall * 1e12,
        "mmd.power_uw": -values["idivider"] * supply * 1e6 / len(RATIOS),
        "mmd.fmax_mhz": every / 1e6,
    }
    if args.fmax_mhz is not None:
        figures["dco.fmax_mhz"] = args.fmax_mhz
        figures["mmd.margin"] = margin(every / 1e6, args.fmax_mhz)
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        raise SystemExit(f"divider testbench failed: {error}")
