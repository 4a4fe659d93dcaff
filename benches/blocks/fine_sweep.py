#!/usr/bin/env python3
"""Every fine code of one coarse band at one corner, with the fine bank's DNL and INL.

Run outside CI with a corner header that a dco run left (make fine-sweep). The
band is the one the band search gives N = 14 unless --band names another. The
table goes to OUT/fine_sweep.csv, one row a code.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import trim  # noqa: E402
from prop import chain_netlist, header_fields, revision  # noqa: E402

CODES = 256
RATIO = 14
DAC = 64

# codes a transient, so its time step suits every code in it. At 50.5 steps a
# cycle the grid's beat with the ring scattered single steps at ff by 0.2 LSB
# rms, and the error falls as the square of the step.
CHUNK = 32
STEPS_PER_CYCLE = 100.5
START = 40e-9
MARGIN = 1.1

# A carry moves the bridged nodes, which settle back through their restores
# within some 12 ns at ss, so the first cycles after a change are dropped. A
# window's grid error falls as one over its count.
SKIP = 8
CYCLES = 12

# the fine ends of the band, to place the windows and time steps
END_SKIP = 4
END_CYCLES = 8

# the carries that the fine bank's upper bits make, into bit 4 and above
CARRY_BIT = 4


def window_hz(time, signal, spans, skip, cycles):
    """Frequency of SIGNAL in each (begin, end) span: its rising zero crossings,
    the first SKIP dropped, over exactly CYCLES cycles."""
    time = measure.increasing("time", time, 2)
    signal = measure.series("waveform", signal, 2)
    if signal.size != time.size:
        raise ValueError(f"{time.size} time points but {signal.size} waveform values")
    found = []
    for begin, end in spans:
        if not time[0] <= begin < end <= time[-1]:
            raise ValueError(f"window {begin!r} to {end!r} lies outside the waveform")
        inside = (time >= begin) & (time <= end)
        found.append(measure.frequency(time[inside], signal[inside], 0.0, skip=skip, cycles=cycles))
    return np.array(found)


def linearity(hz):
    """Mean step, every step, DNL and INL in LSB of a fine sweep, code 0 first.

    A higher code adds capacitance, so a step is the fall of the frequency from
    one code to the next, and the LSB is the mean step from the first code to
    the last. The INL is taken from the line through both ends.
    """
    values = measure.series("fine frequencies", hz, CODES)
    if values.size != CODES:
        raise ValueError(f"{values.size} fine frequencies, {CODES} expected")
    if np.any(values <= 0):
        raise ValueError("fine frequencies must be positive")
    lsb = (values[0] - values[-1]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError(f"the frequency does not fall from fine code 0 to {CODES - 1}")
    steps = values[:-1] - values[1:]
    dnl = steps / lsb - 1
    inl = (values[0] - values) / lsb - np.arange(CODES)
    return lsb, steps, dnl, inl


def carry_ratio(steps, lsb, bit=CARRY_BIT):
    """Largest step into a multiple of 2**BIT against the mean step, and its code."""
    steps = measure.series("fine steps", steps, CODES - 1)
    if steps.size != CODES - 1:
        raise ValueError(f"{steps.size} fine steps, {CODES - 1} expected")
    if not lsb > 0:
        raise ValueError(f"mean step {lsb!r} is not positive")
    codes = np.arange(1 << bit, CODES, 1 << bit)
    worst = int(codes[np.argmax(steps[codes - 1])])
    return float(steps[worst - 1] / lsb), worst


def figures(hz):
    """The printed figures of a sweep, LSB in ppm of its mean frequency."""
    lsb, steps, dnl, inl = linearity(hz)
    ratio, carry = carry_ratio(steps, lsb)
    return {
        "f_code0_mhz": hz[0] / 1e6,
        "f_code255_mhz": hz[-1] / 1e6,
        "lsb_ppm": 1e6 * lsb / float(np.mean(hz)),
        "dnl_min_lsb": float(dnl.min()),
        "dnl_max_lsb": float(dnl.max()),
        "dnl_worst_code": int(np.argmax(np.abs(dnl))) + 1,
        "inl_min_lsb": float(inl.min()),
        "inl_max_lsb": float(inl.max()),
        "carry_step_lsb": ratio,
        "carry_code": carry,
        "monotonic": int(np.all(steps > 0)),
    }


def transient(header, netlist, folder, name, runs, times, step, vdd):
    """The ring's differential output while RUNS hold their codes one after the other."""
    lines = [f"* fine sweep ({name})", spice.include_lines(header, netlist), decks.kit_cell()]
    lines += decks.dco_chain(buffer=False)
    lines += decks.enable()
    lines += decks.stepped_sources([(codes, None) for codes in runs], times.changes, vdd)
    # the stop time is printed to six digits, so it runs on a little past the last window
    body = spice.transient(name, ["v(a_p)", "v(a_n)"], step, times.stop + 2 * step)
    spice.run("\n".join(lines) + "\n" + spice.control("\n".join(body)) + "\n.end\n", name, folder)
    wave = spice.read_wrdata(Path(folder) / f"{name}.txt")
    return wave["time"], wave["v(a_p)"] - wave["v(a_n)"]


def frequencies(header, netlist, folder, name, runs, slowest, step, vdd, skip, cycles, start=START):
    """Frequency of each run's window in one transient, each window long enough for
    SKIP + CYCLES + 1 cycles at its SLOWEST Hz."""
    runs = [(codes, None) for codes in runs]
    times = decks.plan(runs, cycles, skip, list(slowest), start, 0.0, 0.0)
    time, signal = transient(header, netlist, folder, name, [codes for codes, _ in runs], times, step, vdd)
    spans = [(begin, begin + length) for begin, length in zip(times.begins, times.lengths)]
    return window_hz(time, signal, spans, skip, cycles)


def searched_band(header, netlist, folder, dac, vdd):
    """The coarse code that the band search gives N = RATIO, from the band table's codes at fine mid-code."""
    runs = [decks.Codes(coarse=coarse, fine=128, dac=dac) for coarse in trim.BAND_CODES]
    slowest = [1 / (trim.SLOW_PERIOD[0] + trim.SLOW_PERIOD[1] * (coarse + 1)) for coarse in trim.BAND_CODES]
    hz = frequencies(header, netlist, folder, "bands", runs, slowest, trim.step_for(trim.FASTEST_HZ), vdd,
                     trim.SURVEY_SKIP, trim.BAND_CYCLES, trim.BAND_START)
    period = trim.period_model(dict(zip(trim.BAND_CODES, hz)))
    return trim.searched_band(period, RATIO * trim.REFERENCE_HZ)


def predicted(ends, fine):
    """Frequency at FINE codes, the period linear in code between the two ends."""
    fast, slow = ends
    return 1 / (1 / fast + (1 / slow - 1 / fast) * np.asarray(fine, dtype=float) / (CODES - 1))


def sweep(header, netlist, folder, band, dac, vdd):
    """Frequency of every fine code of BAND, in transients of CHUNK codes."""
    def codes(fine):
        return decks.Codes(coarse=band, fine=int(fine), dac=dac)

    guess = 1 / (trim.SLOW_PERIOD[0] + trim.SLOW_PERIOD[1] * (band + 2))
    ends = frequencies(header, netlist, folder, "ends", [codes(0), codes(CODES - 1)], [guess, guess],
                       trim.step_for(trim.FASTEST_HZ), vdd, END_SKIP, END_CYCLES)
    if not ends[0] > ends[1]:
        raise ValueError(f"fine code {CODES - 1} is not slower than code 0 ({ends[1]:.6g} against {ends[0]:.6g} Hz)")

    found = []
    for first in range(0, CODES, CHUNK):
        chunk = np.arange(first, min(first + CHUNK, CODES))
        hz = predicted(ends, chunk)
        found.append(frequencies(header, netlist, folder, f"fine_{first}", [codes(fine) for fine in chunk],
                                 hz / MARGIN, trim.step_for(hz.max(), STEPS_PER_CYCLE), vdd, SKIP, CYCLES))
    return np.concatenate(found)


def write_sweep(path, corner, band, dac, hz, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "coarse", "dac", "fine", "f_hz"])
        for fine, value in enumerate(hz):
            writer.writerow([corner, band, dac, fine, f"{value:.9e}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", required=True, help="corner header of a dco run")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--band", type=int, help="coarse code, instead of the band search's for N = 14")
    parser.add_argument("--dac", type=int, default=DAC, help="trim code")
    args = parser.parse_args()

    header = Path(args.header).resolve()
    if not header.exists():
        parser.error(f"{header} does not exist")
    corner, vdd = header_fields(header.read_text())
    # the tree may change during a long run, so its revision is taken at the start
    command = f"benches/blocks/fine_sweep.py at corner {corner} on revision {revision()}"
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = chain_netlist(folder)

    band = args.band if args.band is not None else searched_band(header, netlist, folder, args.dac, vdd)
    decks.Codes(coarse=band, dac=args.dac).check()
    hz = sweep(header, netlist, folder, band, args.dac, vdd)
    write_sweep(folder / "fine_sweep.csv", corner, band, args.dac, hz, command)

    print(f"corner = {corner}")
    print(f"band = {band}")
    print(f"dac = {args.dac}")
    for name, value in figures(hz).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
