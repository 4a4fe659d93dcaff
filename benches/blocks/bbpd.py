#!/usr/bin/env python3
"""Testbench of the reference buffer and the bang-bang phase detector."""

import itertools

import numpy as np

from common import arguments, level_at, report, spice
import measure  # noqa: E402

PERIOD = 1 / 48e6
EDGE = 200e-12
START = 5e-9
BB_LOAD = "10f"
REF_LOAD = "10f"

# div comes from a copy of div_retime's output stage, whose input falls as its
# qb node does, and it stays high for two DCO cycles near 672 MHz
DIV_EDGE = 110e-12
DIV_HIGH = 3e-9
DIV_WIRE = "12f"

# threshold search: each lead under test follows RUN cycles of the other sign
TOGGLE = (200e-12, -200e-12)
RUN = 3
RESET = 300e-12
SPAN = 40e-12
POINTS = 8
RESOLUTION = 0.1e-12
ROUNDS = 6


def deck(includes, leads, folder_name, shift=0.0):
    """One reference cycle for each lead, div's driver switching LEAD + SHIFT after the ideal ref edge."""
    cycles = len(leads) + 2
    # times carry every digit, because six places leave the edges up to half a ps apart late in the run
    points = ["0 {vdd}"]
    for index, lead in enumerate(leads):
        rise = START + index * PERIOD + lead + shift - DIV_EDGE / 2
        fall = rise + DIV_HIGH
        points += [f"{rise:.15e} {{vdd}}", f"{rise + DIV_EDGE:.15e} 0",
                   f"{fall:.15e} 0", f"{fall + DIV_EDGE:.15e} {{vdd}}"]
    stop = START + cycles * PERIOD
    return "\n".join([
        "bbpd testbench",
        includes,
        "vsupply vdd 0 dc {vdd}",
        "vbuffer vbuf 0 dc {vdd}",
        "vdetector vpd 0 dc {vdd}",
        f"vsource src 0 pulse(0 {{vdd}} {START - EDGE / 2:.15e} {EDGE:.3e} {EDGE:.3e} "
        f"{PERIOD / 2 - EDGE:.15e} {PERIOD:.15e})",
        "rsource src in 50",
        "xbuffer vbuf 0 in ref refbuf",
        f"cref ref 0 {REF_LOAD}",
        f"vdiv div_b 0 pwl({' '.join(points)})",
        "xdiv_p div div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xdiv_n div div_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"cw_div div 0 {DIV_WIRE}",
        "xdetector vpd 0 ref div bb bbpd",
        f"cbb bb 0 {BB_LOAD}",
        ".options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7",
        spice.control(f"""
tran 2p {stop:.6e} 0 20p
meas tran ibuffer avg i(vbuffer) from={START:.6e} to={stop - PERIOD:.6e}
meas tran idetector avg i(vdetector) from={START:.6e} to={stop - PERIOD:.6e}
print ibuffer idetector
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata {folder_name}.txt v(in) v(ref) v(div) v(div_b) v(bb)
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
    """Reference lead at the pins, decision, clock to output and bb settling margin for each cycle."""
    time = wave["time"]
    half = supply / 2
    ref_rise = measure.crossings(time, wave["v(ref)"], half, "rise")
    ref_fall = measure.crossings(time, wave["v(ref)"], half, "fall")
    div_rise = measure.crossings(time, wave["v(div)"], half, "rise")
    if len(ref_rise) < count + 1 or len(div_rise) < count or len(ref_fall) < count:
        raise spice.SpiceError("fewer edges than cycles in the bbpd run")
    rows = []
    bb = wave["v(bb)"]
    bb_edges = np.concatenate([measure.crossings(time, bb, half, "rise"), measure.crossings(time, bb, half, "fall")])
    bb_settle = np.concatenate([measure.crossings(time, bb, 0.9 * supply, "rise"),
                                measure.crossings(time, bb, 0.1 * supply, "fall")])
    for index in range(count):
        lead = div_rise[index] - ref_rise[index]
        bit = level_at(time, bb, [ref_rise[index + 1] - 0.1e-9])[0] > half
        falling = ref_fall[ref_fall > div_rise[index]][0]
        moved = bb_edges[(bb_edges > falling) & (bb_edges < falling + PERIOD / 2)]
        settled = bb_settle[(bb_settle > falling) & (bb_settle < falling + PERIOD / 2)]
        clock_to_output = moved.min() - falling if moved.size else np.nan
        margin = ref_rise[index + 1] - settled.max() if settled.size else np.nan
        rows.append((lead, bit, clock_to_output, margin))
    return rows


def delays(wave, supply, leads):
    """Mean delays of the buffer (ref at its pin after the source's edge) and of div's driver."""
    time = wave["time"]
    half = supply / 2
    count = len(leads)
    ref_rise = measure.crossings(time, wave["v(ref)"], half, "rise")
    div_rise = measure.crossings(time, wave["v(div)"], half, "rise")
    driven = measure.crossings(time, wave["v(div_b)"], half, "fall")
    if min(len(ref_rise), len(div_rise), len(driven)) < count:
        raise spice.SpiceError("fewer edges than leads in the delay run")
    ideal = START + PERIOD * np.arange(count)
    return float(np.mean(ref_rise[:count] - ideal)), float(np.mean(div_rise[:count] - driven[:count]))


def bracket(leads, changed, sign):
    """Leads either side of the last change of decision, or None when the leads hold no change.

    CHANGED tells for each lead whether it changed the decision that a run of
    the other sign left. SIGN is 1 where the leads set the output (changes at
    large leads) and -1 where they clear it (changes at small leads). Leads
    beyond the returned pair all changed the decision, so a decision that
    flickers near its threshold widens the pair rather than hiding.
    """
    if sign not in (1, -1) or len(leads) != len(changed) or not len(leads):
        raise ValueError("a bracket needs a sign of 1 or -1 and one flag a lead")
    if not all(np.isfinite(leads)):
        raise ValueError(f"leads {list(leads)} are not all finite")
    scaled = [sign * lead for lead in leads]
    kept = [value for value, moved in zip(scaled, changed) if not moved]
    if not kept:
        return None
    last = max(kept)
    above = [value for value, moved in zip(scaled, changed) if moved and value > last]
    if not above:
        return None
    return tuple(sorted((sign * last, sign * min(above))))


def search(decide, centre=0.0, span=SPAN, points=POINTS, resolution=RESOLUTION, run=RUN, rounds=ROUNDS):
    """Rise and fall thresholds, each within RESOLUTION, by narrowing brackets.

    DECIDE takes a list of leads, one a reference cycle, and returns each
    cycle's decision. Every lead under test follows RUN cycles of RESET of
    the other sign: the rise threshold is the smallest lead that sets bb after
    lags, the fall threshold the largest that clears it after leads. Each
    round places POINTS leads for every open threshold in one run. A grid
    with no change is widened threefold.
    """
    tested = {1: [], -1: []}
    spans = {1: span, -1: span}
    grids = {sign: np.linspace(centre - span / 2, centre + span / 2, points) for sign in (1, -1)}
    found = {1: None, -1: None}
    for _ in range(rounds):
        open_signs = [sign for sign in (1, -1) if found[sign] is None or found[sign][1] - found[sign][0] > resolution]
        if not open_signs:
            break
        sequence, places, resets = [], [], []
        for sign in open_signs:
            for lead in grids[sign]:
                resets += [(len(sequence) + index, sign < 0) for index in range(run)]
                sequence += [-sign * RESET] * run + [float(lead)]
                places.append((sign, float(lead), len(sequence) - 1))
        bits = [bool(bit) for bit in decide(sequence)]
        if len(bits) != len(sequence):
            raise ValueError(f"{len(bits)} decisions for {len(sequence)} cycles")
        wrong = [place for place, bit in resets if bits[place] != bit]
        if wrong:
            raise ValueError(f"runs of {RESET * 1e12:.0f} ps did not decide their own sign ({len(wrong)} cycles)")
        for sign, lead, place in places:
            tested[sign].append((lead, bits[place] == (sign > 0)))
        for sign in open_signs:
            leads, changed = zip(*tested[sign])
            found[sign] = bracket(leads, changed, sign)
            if found[sign] is None:
                spans[sign] *= 3
                grids[sign] = np.linspace(centre - spans[sign] / 2, centre + spans[sign] / 2, points)
            else:
                grids[sign] = np.linspace(*found[sign], points + 2)[1:-1]
    if any(pair is None or pair[1] - pair[0] > resolution for pair in found.values()):
        raise ValueError(f"thresholds not within {resolution * 1e12:.2f} ps after {rounds} rounds: {found}")
    return sum(found[1]) / 2, sum(found[-1]) / 2


def characterise(run_deck, supply):
    """Delays, timing and thresholds of the detector; RUN_DECK(leads, name, shift) returns a wave and values."""
    toggle = list(TOGGLE) * 4
    wave, values = run_deck(toggle, "bbpd_toggle", 0.0)
    rows = decisions(wave, supply, len(toggle))
    bits = [bool(row[1]) for row in rows]
    if bits != [lead > 0 for lead in toggle]:
        raise spice.SpiceError(f"bb does not follow a 200 ps lead and lag: {bits}")
    ref_delay, div_delay = delays(wave, supply, toggle)
    shift = ref_delay - div_delay

    names = (f"bbpd_search{index}" for index in itertools.count())

    def decide(leads):
        run, _ = run_deck(leads, next(names), shift)
        return [row[1] for row in decisions(run, supply, len(leads))]

    try:
        rise, fall = search(decide)
    except ValueError as error:
        raise spice.SpiceError(f"detector threshold search: {error}") from None
    return dict(ref_delay=ref_delay, rows=rows, values=values, rise=rise, fall=fall, wave=wave)


def main():
    args = arguments(__doc__, ["refbuf", "bbpd"])
    header = args.header if isinstance(args.header, str) else str(args.header)
    supply = None
    for line in open(header):
        if line.strip().lower().startswith(".param vdd"):
            supply = float(line.split("=")[1])
    if supply is None:
        raise spice.SpiceError(f"{header} sets no vdd")

    found = characterise(lambda leads, name, shift: simulate(args, leads, name, shift), supply)
    wave, values, rows = found["wave"], found["values"], found["rows"]
    in_rise = measure.crossings(wave["time"], wave["v(in)"], supply / 2, "rise")
    ref_rise = measure.crossings(wave["time"], wave["v(ref)"], supply / 2, "rise")
    in_fall = measure.crossings(wave["time"], wave["v(in)"], supply / 2, "fall")
    ref_fall = measure.crossings(wave["time"], wave["v(ref)"], supply / 2, "fall")
    count = min(len(in_rise), len(ref_rise), len(in_fall), len(ref_fall))
    if count < 4:
        raise spice.SpiceError("too few reference edges")
    buffer_delay = max(np.mean(ref_rise[:count] - in_rise[:count]), np.mean(ref_fall[:count] - in_fall[:count]))

    report({
        "refbuf.delay_ps": buffer_delay * 1e12,
        "refbuf.power_uw": -values["ibuffer"] * supply * 1e6,
        "bbpd.clk_to_q_ns": np.nanmax([row[2] for row in rows]) * 1e9,
        "bbpd.settle_margin_ns": np.nanmin([row[3] for row in rows]) * 1e9,
        "bbpd.rise_ps": found["rise"] * 1e12,
        "bbpd.fall_ps": found["fall"] * 1e12,
        "bbpd.offset_ps": (found["rise"] + found["fall"]) / 2 * 1e12,
        "bbpd.width_ps": (found["rise"] - found["fall"]) * 1e12,
        "bbpd.power_uw": -values["idetector"] * supply * 1e6,
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        raise SystemExit(f"bbpd testbench failed: {error}")
