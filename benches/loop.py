#!/usr/bin/env python3
"""The closed loop at the corner in two runs, and the phase-domain model against it."""

import csv
import importlib.util
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import decks  # noqa: E402
import loop_compare  # noqa: E402
import loop_decks  # noqa: E402
import loop_measure  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from model import control  # noqa: E402
from model.bbpd import Detector  # noqa: E402
from model.dco import table_text  # noqa: E402
from spice import control as control_block  # noqa: E402
from spice import corner, cpu_seconds, include_lines, printed, read_wrdata, run, transient  # noqa: E402

REFERENCE_HZ = 48e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 14
# PRESET_FINE holds the accumulator's upper 16 bits
FRACTION = 1 << 12

# time step of every transistor transient of the loop, 50.5 steps a ring cycle
# at the target so that the beat of the grid repeats every two ring cycles
STEPS_PER_CYCLE = 50.5
# The ring comes within about 3e-5 of its frequency some 40 ns after its start
# at ss, so the preset windows and the transistor run's reference start no earlier.
RING_SETTLE = 40e-9
# Each preset window is one whole divider cycle. The table holds the step of
# fine codes that contains the located code and one step either side, because
# the located code lay 1.0 to 1.3 codes below the preset at tt and ss and a
# table of three codes missed it there.
PRESET_CODES = 4
PRESET_ATTEMPTS = 3
# the located ring lies within a few 1e-3 of the target
MARGIN = 1.03
# fine codes either side of the table's estimate, in short windows of the chain
# without its divider, which place the target to about a code
LOCATE_SPREAD = 20
LOCATE_CYCLES = 6

# settling run, whose largest step only limits the steps between edges
SETTLE_STEP = 100e-12
START_ERROR = -160e-12
# the units settle the 160 ps start in about 90 cycles at tt, slower where the step is small
SETTLE_CYCLES = 256
HOLD_CYCLES = 64
SETTLE_BAND = 25e-12

# transistor run: cycles in lock, then a reference phase step and a frequency step
LOCK_CYCLES = 10
PHASE_STEP = 40e-12
PHASE_CYCLES = 6
# The reference slows, which keeps bb low as the phase step's recovery left it,
# and 25 ps in the first cycle takes the error well past the detector's width.
FREQUENCY_STEP = -1200e-6
FREQUENCY_CYCLES = 12
# a lead this far from the lock point lies outside the detector's width at every corner
SIGN_MARGIN = 10e-12

# both loop runs end just after the last reference's falling edge, past the last code read
RUN_TAIL = 0.55
# The transistor run holds its reference source this late until the run has
# placed it, and writes its edges from this origin.
PARKED = 1.0
REFERENCE_ORIGIN = 1e-9
# it stops this long before RING_SETTLE to place the reference, well ahead of the source's first ramp
PLACE_MARGIN = 2e-9

# what the comparison needs besides the waveform, the DCO table and the detector
STATE_FILE = "loop_state.toml"
DETECTOR_FILE = "detector.csv"
STATE_KEYS = {"coarse": int, "units": int, "dac": int, "ratio": int, "fine": float, "accumulator": int,
              "ki_unit": int, "lsb": float, "dfp": float}


class OutsideTable(RuntimeError):
    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


def load_model_bench():
    """benches/model.py as a module; its name would shadow the model package."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_blocks(header, netlist, folder):
    """The DCO table and detector of the model, from the model testbench's own block runs."""
    bench = load_model_bench()
    # every run of the loop stays at the corner's temperature
    found = bench.table_blocks(header, netlist, folder, heated=False)
    return found["dco"], found["detector"], bench.TABLE_DAC


def loop_step(target):
    return 1 / (STEPS_PER_CYCLE * target)


def preset_runs(coarse, dac, fine, units):
    """pb low and high at the fine codes around FINE, with the UNITS that tracking switches,
    as the loop's own chain runs them."""
    low = int(np.clip(np.floor(fine) - (PRESET_CODES - 2) // 2, 0, 256 - PRESET_CODES))
    return [(decks.Codes(coarse=coarse, fine=code, dac=dac, ratio=RATIO, pb=pb, prop=units), None)
            for code in range(low, low + PRESET_CODES) for pb in (0, 1)]


def next_table(fine, side, previous=0):
    """The code around which the next preset table runs, SIDE (1 up, -1 down) from FINE.

    Neighbouring tables share a code, so no step between codes is skipped. Two
    transients can read that shared code on either side of the target, because
    the ring's start-up wander moves a window by tens of ppm, so a table that
    sends the search back the way it came (PREVIOUS, the side of the table
    before) is followed by one centred between the two, which holds the codes
    either side of the shared one in a single transient.
    """
    if side not in (1, -1) or previous not in (1, -1, 0):
        raise ValueError(f"side {side!r} is neither 1 nor -1, or previous {previous!r} is no side")
    distance = (PRESET_CODES - 1) / 2 if previous == -side else PRESET_CODES - 1
    return float(np.clip(fine + distance * side, 0, 255))


def preset_from(runs, hz, target):
    """Fractional fine code whose pb-averaged frequency meets TARGET, the mean fine LSB and the pb step.

    Neighbouring codes are interpolated linearly, which is the mean frequency
    the modulator gives when it dithers between them. The LSB and the pb step
    are means over the table, since a single step of the fine bank can be far
    from its mean.
    """
    table = {}
    for (codes, _), value in zip(runs, hz):
        table.setdefault(codes.fine, {})[codes.pb] = value
    codes = sorted(table)
    if any(set(table[code]) != {0, 1} for code in codes) or len(codes) < 2:
        raise RuntimeError(f"the preset table lacks a pb state: {table}")
    means = [(table[code][0] + table[code][1]) / 2 for code in codes]
    lsb = (means[0] - means[-1]) / (codes[-1] - codes[0]) / target
    if not lsb > 0:
        raise RuntimeError(f"the fine code does not lower the frequency: {dict(zip(codes, means))}")
    step = float(np.mean([table[code][1] - table[code][0] for code in codes])) / target
    for (low, f_low), (high, f_high) in zip(zip(codes, means), zip(codes[1:], means[1:])):
        if f_high < f_low and f_high <= target <= f_low:
            return low + (f_low - target) / (f_low - f_high), lsb, step
    side = 1 if target < min(means) else -1 if target > max(means) else 0
    message = (f"no falling step of fine codes {codes[0]} to {codes[-1]} spans {target / 1e6:.3f} MHz: "
               f"{[round(value / 1e6, 4) for value in means]} MHz")
    if side:
        raise OutsideTable(message, side)
    raise RuntimeError(message)


def locate(header, netlist, folder, coarse, dac, estimate, pb_step, target):
    """Fractional fine code where the ring at pb high meets the target's pb-high frequency.

    The model's table places a band's fine range to a few percent only, so
    three codes LOCATE_SPREAD apart are measured around its estimate and
    interpolated, or extrapolated from the nearest two.
    """
    centre = int(np.clip(round(estimate), LOCATE_SPREAD, 255 - LOCATE_SPREAD))
    spans = [trim.Span(decks.Codes(coarse=coarse, fine=code, dac=dac, ratio=RATIO, pb=1), target,
                       cycles=LOCATE_CYCLES, skip=1, tag=code)
             for code in (centre - LOCATE_SPREAD, centre, centre + LOCATE_SPREAD)]
    found = trim.run_spans(header, netlist, folder, "locate", spans, loop_step(target), dac_settle=0.0,
                           rail_settle=0.0, probes=(), start=RING_SETTLE)
    return located_code([(span.tag, window.hz) for span, window in found], target * (1 + pb_step / 2))


def located_code(points, wanted):
    """Fine code at which the frequency of POINTS ((code, Hz), falling with the code) meets WANTED."""
    points = sorted(points)
    codes = np.array([code for code, _ in points], dtype=float)
    hz = np.array([value for _, value in points])
    if len(points) < 2 or np.any(np.diff(hz) >= 0):
        raise RuntimeError(f"the located codes do not slow the ring: {points}")
    index = int(np.clip(np.searchsorted(-hz, -wanted), 1, len(points) - 1))
    low, high = index - 1, index
    code = codes[low] + (hz[low] - wanted) / (hz[low] - hz[high]) * (codes[high] - codes[low])
    return float(np.clip(code, 0, 255))


def presets(header, netlist, folder, dco, dac, target):
    """Band, units and fine preset from the model's table, placed on the loop's own chain.

    The table of the model gives the band and a first fine code, a located
    code moves it to the ring at this gate bias, and a table of a few fine
    codes at both pb levels places the preset. That table runs at the time
    step of the transistor loop, one divider cycle a window, from a ring
    started RING_SETTLE before it.
    """
    units = control.read_gain_table()
    coarse, estimate = loop_compare.table_preset(dco, units, target)
    step = dco.frequency(coarse, round(estimate), units[coarse], 1) / dco.frequency(coarse, round(estimate),
                                                                                    units[coarse], 0) - 1
    fine = locate(header, netlist, folder, coarse, dac, estimate, step, target)
    located = fine
    previous = 0
    for attempt in range(PRESET_ATTEMPTS):
        runs = preset_runs(coarse, dac, fine, units[coarse])
        hz = decks.frequencies(header, netlist, folder, runs, name=f"presets_{attempt}", cycles=RATIO, skip=1,
                               slowest=target / MARGIN, start=RING_SETTLE, step=loop_step(target),
                               node=("a_p", "a_n"), exact=True)
        try:
            preset, lsb, dfp = preset_from(runs, hz, target)
        except OutsideTable as error:
            fine, previous = next_table(fine, error.side, previous), error.side
            continue
        table = {(codes.fine, codes.pb): value for (codes, _), value in zip(runs, hz)}
        return dict(coarse=coarse, units=units[coarse], dac=dac, ratio=RATIO, fine=preset,
                    accumulator=16 * round(preset * FRACTION / 16), ki_unit=control.RESET_VALUES[control.KI_UNIT],
                    estimate=estimate, located=located, lsb=lsb, dfp=dfp, table=table)
    raise RuntimeError(f"no preset table around fine code {fine:.1f} spans {target / 1e6:.3f} MHz")


def behavioural_periods(dco, preset):
    """Periods of every fine code at both pb levels for the settling run.

    The model's table gives the shape of the band, which is moved and tilted
    to meet the loop chain's own table at the codes it measured.
    """
    coarse, units, table = preset["coarse"], preset["units"], preset["table"]
    codes = np.array(sorted({code for code, _ in table}), dtype=float)
    result = []
    for pb in (0, 1):
        model = np.array([1 / dco.frequency(coarse, code, units, pb) for code in range(256)])
        measured = np.array([1 / table[(int(code), pb)] for code in codes])
        shape = model[codes.astype(int)]
        tilt = np.polyfit(codes, measured, 1)[0] / np.polyfit(codes, shape, 1)[0]
        if not tilt > 0:
            raise ValueError("the measured fine codes and the model's table slope apart")
        result.append(measured.mean() + (model - shape.mean()) * tilt)
    return result


def kick_parameters(dco):
    kicks = dco.kicks
    return {"FINE_LSB_UP": kicks["fine_lsb_up"], "FINE_LSB_DOWN": kicks["fine_lsb_down"],
            "FINE_ALL_UP": kicks["fine_all_up"], "FINE_ALL_DOWN": kicks["fine_all_down"],
            "PB_RISE": kicks["pb_rise"], "PB_FALL": kicks["pb_fall"]}


def run_deck(lines, body, name, folder, parameters):
    log = run("\n".join(lines) + "\n" + control_block("\n".join(body)) + "\n.end\n", name, folder)
    loop_decks.check_log(log, parameters)
    return log


def wrdata(name, nodes, stop, step):
    return transient(name, [f"v({node})" for node in nodes], step, stop)


def first_edge(make_deck, name, folder, parameters, step, vdd, settle):
    """The first divider edge SETTLE or later with the reference held low, and the reference buffer's delay."""
    probe_edge = 10e-9
    lines = make_deck("vref_src ref_src 0 dc 0") + loop_decks.buffer_probe(probe_edge)
    stop = settle + 1.3 * PERIOD
    run_deck(lines, wrdata(name, ["div", "probe_src", "probe_out"], stop, step), name, folder, parameters)
    wave = read_wrdata(Path(folder) / f"{name}.txt")
    div = measure.crossings(wave["time"], wave["v(div)"], vdd / 2, "rise")
    return starting_edge(div, settle), probe_delay(wave, vdd)


def probe_delay(wave, vdd):
    """Delay of the reference buffer's probe, from its source's first rising edge to its output's."""
    source = measure.crossings(wave["time"], wave["v(probe_src)"], vdd / 2, "rise")
    buffered = measure.crossings(wave["time"], wave["v(probe_out)"], vdd / 2, "rise")
    if not len(source) or not len(buffered):
        raise RuntimeError("the reference buffer's probe has no edge")
    return float(buffered[0] - source[0])


def buffer_delay(header, netlist, folder, step, vdd):
    """Delay of the reference buffer at the corner, from its own source and load."""
    probe_edge = 10e-9
    lines = ["* cuave reference buffer delay", include_lines(header, netlist), f"vsup vdd 0 dc {vdd}"]
    lines += loop_decks.buffer_probe(probe_edge)
    body = wrdata("buffer_delay", ["probe_src", "probe_out"], probe_edge + 2e-9, step)
    run("\n".join(lines) + "\n" + control_block("\n".join(body)) + "\n.end\n", "buffer_delay", folder)
    return probe_delay(read_wrdata(Path(folder) / "buffer_delay.txt"), vdd)


def placing_transient(name, nodes, step, vdd, lead, length):
    """Control lines of a transient that starts its reference on the first divider edge after RING_SETTLE.

    The run stops PLACE_MARGIN before RING_SETTLE and predicts the divider's
    later edges from its last edge and the period before it. It then delays
    the reference source so that its first edge comes LEAD before the first
    predicted edge at or after RING_SETTLE, and runs on for LENGTH from there.
    """
    listed = " ".join(f"v({node})" for node in nodes)
    level = f"{vdd / 2:.6g}"
    upper = RING_SETTLE + 2 * PERIOD + length
    return ["set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"save {listed}",
            f"stop when time > {RING_SETTLE - PLACE_MARGIN:.6e}",
            f"tran {step:.4e} {upper:.6e} 0 {step:.4e}",
            f"meas tran div_last when v(div)={level} rise=last",
            f"let div_window = div_last - {PERIOD / 2:.6e}",
            f"meas tran div_before when v(div)={level} rise=last to=$&div_window",
            "let div_next = 2 * div_last - div_before",
            f"if div_next < {RING_SETTLE:.6e}",
            "let div_next = div_next + div_last - div_before",
            "end",
            f"let reference_first = div_next - {lead:.9e}",
            f"alter @vref_src[td] = reference_first - {REFERENCE_ORIGIN:.9e}",
            f"let run_end = reference_first + {length:.9e}",
            "delete all",
            "stop when time > $&run_end",
            "resume",
            "print div_last div_before div_next reference_first run_end",
            f"wrdata {name}.txt {listed}"]


def placed_edges(values, relative, ended):
    """Reference edges of a placing transient from the times it printed, RELATIVE moved onto its first edge.

    ENDED is the last time of its waveform, which must reach the run's end
    but for the rounding of the stop time that ngspice was given.
    """
    names = ("div_last", "div_before", "reference_first", "run_end")
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"the transistor run did not print {', '.join(missing)}")
    period = values["div_last"] - values["div_before"]
    if not 0.5 * PERIOD < period < 1.5 * PERIOD:
        raise RuntimeError(f"the divider edges before the reference starts are {period * 1e9:.3f} ns apart")
    if values["reference_first"] - loop_decks.REFERENCE_EDGE < RING_SETTLE - PLACE_MARGIN:
        raise RuntimeError(f"the reference was placed at {values['reference_first'] * 1e9:.3f} ns, before the run "
                           "stopped to place it")
    if ended < values["run_end"] - 1e-10:
        raise RuntimeError(f"the transistor run ended at {ended * 1e9:.3f} ns, before {values['run_end'] * 1e9:.3f} ns")
    relative = np.asarray(relative, dtype=float)
    return relative - relative[0] + values["reference_first"]


def starting_edge(div, settle):
    """The first divider edge at or after SETTLE, whose predecessor lies a divider cycle or less before it.

    The reference starts on it, so a divider that has not yet reached its
    cycle, or skipped one, is refused.
    """
    div = measure.increasing("divider edges", div, 1)
    later = np.flatnonzero(div >= settle)
    if not later.size:
        raise RuntimeError(f"no divider edge after {settle * 1e9:.1f} ns: {div.size} edges")
    index = int(later[0])
    if index and not 0.5 * PERIOD < div[index] - div[index - 1] < 1.5 * PERIOD:
        raise RuntimeError(f"the divider edges before the loop starts are {np.diff(div) * 1e9} ns apart")
    return float(div[index])


def reference_edges(first, cycles, steps=()):
    """Rising edges from FIRST, with (cycle, phase shift, frequency step) applied from each cycle on.

    A positive shift delays the reference, and a positive frequency step
    shortens its period.
    """
    changes = {cycle: (phase, frequency) for cycle, phase, frequency in steps}
    edges = [first]
    period = PERIOD
    for cycle in range(1, cycles):
        phase, frequency = changes.get(cycle, (0.0, 0.0))
        if frequency:
            period = PERIOD / (1 + frequency)
        edges.append(edges[-1] + period + phase)
    return np.array(edges)


def settling_run(header, netlist, folder, dco, preset, target, vdd):
    """The loop with behavioural DCO and divider from the preset, its first divider edge START_ERROR
    after the reference."""
    parameters = loop_decks.logic_parameters(preset)
    (Path(folder) / loop_decks.PERIODS_FILE).write_text(loop_decks.period_table(*behavioural_periods(dco, preset)))
    kicks = {name: f"{value * 1e12:.6f}" for name, value in kick_parameters(dco).items()}
    target_file = loop_decks.compile_logic(folder, "loop_behavioural", {**parameters, **kicks},
                                           extra=loop_decks.BEHAVIOURAL)
    step = SETTLE_STEP

    def make_deck(reference):
        return loop_decks.settling_deck(header, netlist, target_file, reference)

    # the behavioural ring runs at its table's frequency from its start
    edge, buffer_delay = first_edge(make_deck, "settling_edges", folder, parameters, step, vdd, 0.0)
    first = edge - START_ERROR - buffer_delay
    edges = reference_edges(first, SETTLE_CYCLES)
    stop = edges[-1] + RUN_TAIL * PERIOD
    lines = make_deck(loop_decks.reference_pwl(edges, stop))
    nodes = ["ref_buf", "div", "bb"] + [f"f{bit}" for bit in range(8)]
    run_deck(lines, wrdata("settling", nodes, stop, step), "settling", folder, parameters)
    wave = read_wrdata(Path(folder) / "settling.txt")
    found = loop_measure.cycles(wave, vdd, PERIOD)
    write_cycles(Path(folder) / "settling_phase.csv", found)
    settle, hold = loop_measure.settle_and_hold(found.error, SETTLE_BAND, HOLD_CYCLES)
    return found, settle, hold


def transistor_run(header, netlist, folder, preset, start_error, cycles, target, vdd, steps=(), name="transistor",
                   nodes=("ref_buf", "div", "bb", "a_p", "a_n", "clk")):
    """The whole transistor deck from the preset, its first divider edge START_ERROR after the reference.

    STEPS are (cycle, phase shift, frequency step) of the reference. The
    run places its own reference on the first divider edge after
    RING_SETTLE, so the ring's start is simulated once.
    """
    parameters = loop_decks.logic_parameters(preset)
    target_file = loop_decks.compile_logic(folder, "cuave_ctrl_start", parameters)
    step = loop_step(target)
    delay = buffer_delay(header, netlist, folder, step, vdd)

    relative = reference_edges(REFERENCE_ORIGIN, cycles, steps)
    tail = RUN_TAIL * PERIOD
    source = loop_decks.reference_pwl(relative, relative[-1] + tail) + f" td={PARKED:g}"
    lines = loop_decks.transistor_deck(header, netlist, preset, target_file, source)
    nodes = list(nodes) + [f"f{bit}" for bit in range(8)]
    length = relative[-1] - relative[0] + tail
    body = placing_transient(name, nodes, step, vdd, start_error + delay, length)
    log = run_deck(lines, body, name, folder, parameters)
    wave = read_wrdata(Path(folder) / f"{name}.txt")
    values = printed(log)
    edges = placed_edges(values, relative, float(wave["time"][-1]))

    divider = loop_measure.edges(wave, "div", vdd / 2)
    predicted = edges[0] + start_error + delay
    came = divider[np.argmin(np.abs(divider - predicted))]
    print(f"{name} run: reference buffer delay {delay * 1e12:.2f} ps, divider edge predicted at "
          f"{predicted * 1e9:.4f} ns, came at {came * 1e9:.4f} ns")
    return wave, edges


def write_cycles(path, found):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "error_s", "bb", "fine_code"])
        writer.writerows(zip(found.reference, found.error, found.bb, found.fine))


def compare(dco, detector, preset, found, edges, lock_point, target):
    """Model errors after each step against the transistors', from the transistor state at the step.

    Errors are taken about each loop's own lock point, the mean error of the
    model in lock from the preset and that of the transistors' cycles before
    the steps.
    """
    model_dco = loop_compare.calibrated(dco, preset["coarse"], preset["fine"], preset["units"], target)
    model_lock = loop_compare.lock_point(model_dco, detector, RATIO, preset)
    results = {}
    # each model run starts one cycle before its step, from the transistors' state there
    windows = {"phase": (LOCK_CYCLES - 1, PHASE_CYCLES + 1),
               "frequency": (LOCK_CYCLES + PHASE_CYCLES - 1, FREQUENCY_CYCLES + 1)}
    for name, (start, count) in windows.items():
        logic = loop_compare.twin(preset)
        loop_compare.replay(logic, found.bb, start)
        offsets = loop_compare.reference_offsets(edges, start, count)
        error = found.error[start] - lock_point + model_lock
        model = loop_compare.model_run(model_dco, detector, RATIO, logic, found.bb[start], error, offsets,
                                       count, start + 1)
        transistor = found.error[start + 1:start + count] - lock_point
        # the divider's own move against the grid, which the loop made after the step
        response = found.error[start + 1:start + count] - found.error[start] + offsets[1:]
        results[name] = (transistor, model[1:] - model_lock, response)
    return results


def write_state(folder, preset, edges, vdd, corner_name):
    state = {key: kind(preset[key]) for key, kind in STATE_KEYS.items()}
    state["vdd"] = float(vdd)
    state["reference_edges_s"] = [float(edge) for edge in edges]
    (Path(folder) / STATE_FILE).write_text(
        table_text(state, f"generated by benches/loop.py at corner {corner_name}, the preset and reference of the "
                          "transistor run"))


def read_state(folder):
    """Preset, reference edges and supply of a transistor run, as write_state left them."""
    path = Path(folder) / STATE_FILE
    try:
        with open(path, "rb") as handle:
            state = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"no readable run state in {path}: {error}") from None
    preset = {}
    for key, kind in STATE_KEYS.items():
        value = state.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and value != int(value)):
            raise ValueError(f"{path} gives {key} as {value!r}")
        preset[key] = kind(value)
    vdd = measure.series("supply", [state.get("vdd")])[0]
    edges = measure.increasing("reference edges", state.get("reference_edges_s"), 2)
    return preset, edges, float(vdd)


def write_detector(folder, detector, corner_name):
    (Path(folder) / DETECTOR_FILE).write_text(
        f"# generated by benches/loop.py at corner {corner_name}, the transistor detector of this run\n"
        f"offset_s,width_s\n{detector.offset:.6e},{detector.width:.6e}\n")


def read_detector(folder):
    path = Path(folder) / DETECTOR_FILE
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"no detector in {path}: {error}") from None
    if len(lines) != 2 or lines[0].strip() != "offset_s,width_s":
        raise ValueError(f"{path} does not hold one offset and width")
    try:
        offset, width = (float(value) for value in lines[1].split(","))
    except ValueError:
        raise ValueError(f"{path} does not hold one offset and width: {lines[1]!r}") from None
    return Detector(offset, width)


def transistor_figures(wave, edges, folder, dco, detector, preset, target, vdd):
    """Count, sign, preset error and the model's step errors of the transistor run."""
    found = loop_measure.cycles(wave, vdd, PERIOD)
    write_cycles(Path(folder) / "transistor_phase.csv", found)
    ring = measure.crossings(wave["time"], wave["v(a_p)"] - wave["v(a_n)"], 0.0, "rise")
    clock = loop_measure.edges(wave, "clk", vdd / 2)
    divider = loop_measure.edges(wave, "div", vdd / 2)
    in_lock = slice(0, LOCK_CYCLES)
    ring_count = loop_measure.ring_counts(clock, divider[(divider > found.reference[0] - PERIOD / 2)
                                                         & (divider < found.reference[LOCK_CYCLES])])
    count_ok = loop_measure.count_ok(found.div_count[in_lock], ring_count, RATIO)
    lock_in_run = float(np.nanmean(found.error[in_lock]))
    decided, detector_right = loop_measure.detector_sign(found.error[:-1], found.bb[1:], lock_in_run, SIGN_MARGIN)
    halves = loop_measure.halves(ring, found.reference, found.fine, found.bb, PERIOD)
    per_code, per_pb = loop_measure.code_and_pb_steps(halves)
    logic = loop_compare.twin(preset)
    twin_fine = np.array([codes.fine for codes in loop_compare.replay(logic, found.bb, len(found.bb))])
    twin_right = bool(np.array_equal(twin_fine, found.fine))
    sign_ok = detector_right and decided > 0 and per_code < 0 and per_pb > 0 and twin_right
    print(f"transistor run (whole deck, logic in d_cosim, {len(found.error)} cycles): errors in lock "
          + ", ".join(f"{value * 1e12:.1f}" for value in found.error[in_lock]) + " ps")
    print(f"detector right in {decided} cycles beyond {SIGN_MARGIN * 1e12:.0f} ps: {detector_right}, "
          f"fine code {per_code * 1e6:.0f} ppm a code, pb {per_pb * 1e6:.0f} ppm, fine codes as the twin's: "
          f"{twin_right}")
    print(f"tr_count_ok = {int(count_ok)}")
    error_ppm = loop_measure.fitted_preset_ppm(halves, preset["fine"], target)
    print(f"preset_err_ppm = {error_ppm:.1f}")
    print(f"preset error in quarters of the pb step: {abs(error_ppm) / (preset['dfp'] * 1e6 / 4):.2f}")
    print(f"tr_sign_ok = {int(sign_ok)}")

    results = compare(dco, detector, preset, found, edges, lock_in_run, target)
    transistor, model, _ = results["phase"]
    phase_error = loop_measure.step_error_pct(transistor, model, PHASE_STEP)
    transistor, model, response = results["frequency"]
    frequency_error = loop_measure.step_error_pct(transistor, model, float(np.max(np.abs(response))))
    for name, (transistor, model, _) in results.items():
        print(f"{name} step, transistors: " + ", ".join(f"{value * 1e12:.1f}" for value in transistor) + " ps")
        print(f"{name} step, model:       " + ", ".join(f"{value * 1e12:.1f}" for value in model) + " ps")
    print(f"phase_step_err_pct = {phase_error:.2f}")
    print(f"freq_step_err_pct = {frequency_error:.2f}")


def main():
    header, netlist, folder = corner()
    vdd = decks.corner_vdd()
    target = RATIO * REFERENCE_HZ
    corner_name = os.environ.get("SIGNOFF_CORNER", "corner")

    dco, detector, dac = model_blocks(header, netlist, folder)
    (Path(folder) / "dco_table.toml").write_text(
        table_text(dco.table, f"generated by benches/loop.py at corner {corner_name}, the DCO table of this run"))
    write_detector(folder, detector, corner_name)
    preset = presets(header, netlist, folder, dco, dac, target)
    print(f"preset (transistor table at the loop's step, signoff sim loop --corner {corner_name}): band "
          f"{preset['coarse']}, {preset['units']} units, dac {dac}, fine {preset['fine']:.3f} (the model's table "
          f"{preset['estimate']:.2f}, located {preset['located']:.2f}), fine lsb {preset['lsb'] * 1e6:.0f} ppm, "
          f"pb step {preset['dfp'] * 1e6:.0f} ppm")
    print(f"dfp_ppm = {preset['dfp'] * 1e6:.1f}")

    settled, settle, hold = settling_run(header, netlist, folder, dco, preset, target, vdd)
    lock_point = float(hold.mean())
    print(f"settling run (behavioural DCO and divider, reference buffer and detector on transistors): settled after "
          f"{settle} of {len(settled.error)} cycles, lock point {lock_point * 1e12:.2f} ps")
    print(f"start_err_ps = {abs(settled.error[0] - lock_point) * 1e12:.2f}")
    print(f"hold_pp_ps = {measure.peak_to_peak(hold) * 1e12:.2f}")
    print(f"settle_cycles = {settle}")
    if len(settled.error) - settle < HOLD_CYCLES:
        print(f"settled after {settle} of {len(settled.error)} cycles, fewer than {HOLD_CYCLES} held")

    frequency_start = LOCK_CYCLES + PHASE_CYCLES
    wave, edges = transistor_run(header, netlist, folder, preset, lock_point, frequency_start + FREQUENCY_CYCLES,
                                 target, vdd, [(LOCK_CYCLES, PHASE_STEP, 0.0), (frequency_start, 0.0, FREQUENCY_STEP)])
    write_state(folder, preset, edges, vdd, corner_name)
    transistor_figures(wave, edges, folder, dco, detector, preset, target, vdd)

    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
