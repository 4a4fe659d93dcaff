#!/usr/bin/env python3
"""Testbench of the reference buffer and the bang-bang phase detector."""

import numpy as np

from common import arguments, level_at, report, spice
import measure  # noqa: E402

PERIOD = 1 / 48e6
EDGE = 200e-12
DIV_EDGE = 60e-12
START = 5e-9
BB_LOAD = "10f"
REF_LOAD = "10f"
OFFSET_STEPS = 4
OFFSET_RUNS = 7


def deck(includes, leads, folder_name, shift=0.0):
    """One reference cycle for each lead, div rising LEAD + SHIFT after the ideal ref edge."""
    cycles = len(leads) + 2
    points = ["0 0"]
    for index, lead in enumerate(leads):
        rise = START + index * PERIOD + lead + shift - DIV_EDGE / 2
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + DIV_EDGE:.6e} {{vdd}}",
                   f"{fall:.6e} {{vdd}}", f"{fall + DIV_EDGE:.6e} 0"]
    stop = START + cycles * PERIOD
    return "\n".join([
        "bbpd testbench",
        includes,
        "vsupply vdd 0 dc {vdd}",
        "vbuffer vbuf 0 dc {vdd}",
        "vdetector vpd 0 dc {vdd}",
        f"vsource src 0 pulse(0 {{vdd}} {START - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        "rsource src in 50",
        "xbuffer vbuf 0 in ref refbuf",
        f"cref ref 0 {REF_LOAD}",
        f"vdiv div 0 pwl({' '.join(points)})",
        "xdetector vpd 0 ref div bb bbpd",
        f"cbb bb 0 {BB_LOAD}",
        ".options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7",
        spice.control(f"""
tran 2p {stop:.6e} 0 20p
meas tran ibuffer avg i(vbuffer) from={START:.6e} to={stop - PERIOD:.6e}
meas tran idetector avg i(vdetector) from={START:.6e} to={stop - PERIOD:.6e}
print ibuffer idetector
set wr_singlescale
set wr_vecnames
wrdata {folder_name}.txt v(in) v(ref) v(div) v(bb) v(xdetector.ssb)
"""),
        ".end",
        "",
    ])


def simulate(args, leads, name, shift=0.0):
    log = spice.run(deck(args.includes, leads, name, shift), name, args.out)
    values = spice.printed(log)
    wave = spice.read_wrdata(args.out / f"{name}.txt")
    return wave, values


def decisions(wave, supply, count):
    """Reference lead at the pins, decision, sampler delay and bb timing for each cycle."""
    time = wave["time"]
    half = supply / 2
    ref_rise = measure.crossings(time, wave["v(ref)"], half, "rise")
    ref_fall = measure.crossings(time, wave["v(ref)"], half, "fall")
    div_rise = measure.crossings(time, wave["v(div)"], half, "rise")
    if len(ref_rise) < count + 1 or len(div_rise) < count or len(ref_fall) < count:
        raise spice.SpiceError("fewer edges than cycles in the bbpd run")
    rows = []
    sampled = wave["v(xdetector.ssb)"]
    bb = wave["v(bb)"]
    sampled_edges = np.concatenate([measure.crossings(time, sampled, half, "rise"), measure.crossings(time, sampled, half, "fall")])
    bb_edges = np.concatenate([measure.crossings(time, bb, half, "rise"), measure.crossings(time, bb, half, "fall")])
    bb_settle = np.concatenate([measure.crossings(time, bb, 0.9 * supply, "rise"), measure.crossings(time, bb, 0.1 * supply, "fall")])
    for index in range(count):
        lead = div_rise[index] - ref_rise[index]
        bit = level_at(time, bb, [ref_rise[index + 1] - 0.1e-9])[0] > half
        window = (sampled_edges > div_rise[index]) & (sampled_edges < div_rise[index] + PERIOD / 2)
        sampler_delay = sampled_edges[window].min() - div_rise[index] if window.any() else np.nan
        falling = ref_fall[ref_fall > div_rise[index]][0]
        moved = bb_edges[(bb_edges > falling) & (bb_edges < falling + PERIOD / 2)]
        settled = bb_settle[(bb_settle > falling) & (bb_settle < falling + PERIOD / 2)]
        clock_to_output = moved.min() - falling if moved.size else np.nan
        margin = ref_rise[index + 1] - settled.max() if settled.size else np.nan
        rows.append((lead, bit, sampler_delay, clock_to_output, margin))
    return rows


def main():
    args = arguments(__doc__, ["refbuf", "bbpd"])
    header = args.header if isinstance(args.header, str) else str(args.header)
    supply = None
    for line in open(header):
        if line.strip().lower().startswith(".param vdd"):
            supply = float(line.split("=")[1])
    if supply is None:
        raise spice.SpiceError(f"{header} sets no vdd")

    # toggling run for delays, power and margin
    leads = [200e-12, -200e-12] * 4
    wave, values = simulate(args, leads, "bbpd_toggle")
    rows = decisions(wave, supply, len(leads))
    bits = [bool(row[1]) for row in rows]
    if bits != [lead > 0 for lead in leads]:
        raise spice.SpiceError(f"bb does not follow a 200 ps lead and lag: {bits}")
    in_rise = measure.crossings(wave["time"], wave["v(in)"], supply / 2, "rise")
    ref_rise = measure.crossings(wave["time"], wave["v(ref)"], supply / 2, "rise")
    in_fall = measure.crossings(wave["time"], wave["v(in)"], supply / 2, "fall")
    ref_fall = measure.crossings(wave["time"], wave["v(ref)"], supply / 2, "fall")
    count = min(len(in_rise), len(ref_rise), len(in_fall), len(ref_fall))
    if count < 4:
        raise spice.SpiceError("too few reference edges")
    buffer_delay = max(np.mean(ref_rise[:count] - in_rise[:count]), np.mean(ref_fall[:count] - in_fall[:count]))
    shift = np.mean(ref_rise[:count] - (START + PERIOD * np.arange(count)))
    clock_to_output = np.nanmax([row[3] for row in rows])
    margin = np.nanmin([row[4] for row in rows])

    # offset by bisection, each run brackets the flip with eight skews
    # near its offset the sampler keeps the decision of the reset before a
    # lead, so a narrowed bracket can hold no flip; it then widens threefold
    low, high = -100e-12, 100e-12
    points = []
    narrowed = 0
    for step in range(OFFSET_RUNS):
        grid = np.linspace(low, high, 8)
        centre = (low + high) / 2
        sequence = []
        for lead in grid:
            sequence += [-300e-12 if lead > centre else 300e-12, lead]
        wave, _ = simulate(args, sequence, f"bbpd_offset{step}", shift)
        rows = decisions(wave, supply, len(sequence))[1::2]
        points += rows
        ones = [row[0] for row in rows if row[1]]
        zeros = [row[0] for row in rows if not row[1]]
        if not ones or not zeros:
            if narrowed == 0:
                raise spice.SpiceError(f"no decision flip between {low:.3g} and {high:.3g} s")
            span = high - low
            low, high = centre - 1.5 * span, centre + 1.5 * span
            continue
        low, high = max(zeros), min(ones)
        if low > high:
            low, high = high, low
        margin_step = (high - low) / 7
        low, high = low - margin_step, high + margin_step
        narrowed += 1
        if narrowed == OFFSET_STEPS:
            break
    if narrowed < OFFSET_STEPS:
        raise spice.SpiceError(f"the flip was bracketed in {narrowed} of {OFFSET_RUNS} runs")
    offset = (low + high) / 2

    # metastable width from the sampler delay against skew
    skew = np.array([row[0] for row in points])
    delay = np.array([row[2] for row in points])
    keep = np.isfinite(delay)
    nominal = np.median(delay[keep & (np.abs(skew - offset) > 30e-12)])
    near = keep & (np.abs(skew - offset) > 0.05e-12) & (np.abs(skew - offset) < 30e-12)
    if near.sum() < 4:
        raise spice.SpiceError("too few sampler delays near the flip for the metastability fit")
    slope, intercept = np.polyfit(np.log(np.abs(skew[near] - offset)), delay[near], 1)
    tau = -slope
    if tau <= 0:
        raise spice.SpiceError("sampler delay does not grow towards the flip")
    width = 2 * np.exp((2 * nominal - intercept) / slope)

    report({
        "refbuf.delay_ps": buffer_delay * 1e12,
        "refbuf.power_uw": -values["ibuffer"] * supply * 1e6,
        "bbpd.clk_to_q_ns": clock_to_output * 1e9,
        "bbpd.settle_margin_ns": margin * 1e9,
        "bbpd.offset_ps": offset * 1e12,
        "bbpd.meta_width_ps": width * 1e12,
        "bbpd.tau_ps": tau * 1e12,
        "bbpd.power_uw": -values["idetector"] * supply * 1e6,
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        raise SystemExit(f"bbpd testbench failed: {error}")
