#!/usr/bin/env python3
"""Block runs on transistors at the corner, then the phase-domain model's figures."""

import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
# the project root goes first, so that model is the package and not this script
sys.path.insert(0, str(ROOT))

import decks  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from model import control, figures, noise, ring, tables  # noqa: E402
from model.bbpd import Detector, threshold  # noqa: E402
from model.dco import Dco, table_text  # noqa: E402
from model.loop import Loop, held, lock_cycle  # noqa: E402
from model.noise import DcoNoise  # noqa: E402
from model.plant import REFERENCE_HZ  # noqa: E402

RATIO = 14
TABLE_DAC = 64
START = 8e-9
STEPS_PER_CYCLE = 50
MARGIN = 1.2
SKIP = 2

# band ends of the first loop's CI run, used only to size windows and time steps
SIZING = {"tt": (1271e6, 374.8e6), "ss": (1027.6e6, 295.4e6), "ff": (1644.2e6, 508.9e6)}

FAST_CODES = [(0, 0), (1, 0), (2, 0), (4, 0), (0, 255)]
SLOW_CODES = [(8, 0)] + [(16, fine) for fine in (0, 32, 64, 96, 128, 160, 192, 224, 255)] + [(31, 0), (31, 255)]
BAND_CYCLES = 2

# pb and fine-code windows in the lock band, the first also the frequency at the
# corner's own temperature
STEP_WINDOWS = [(1, 128), (0, 128), (1, 128), (1, 129), (1, 128), (1, 127), (1, 128)]
STEP_CYCLES = 5
KICK_NAMES = ["pb_fall", "pb_rise", "fine_lsb_up", "fine_lsb_down", "fine_all_down", "fine_all_up"]

TEMPERATURES = (-40.0, 27.0, 125.0)

# Kicks of alternating sign cancel most of the second-order part of the step,
# and 100 steps a cycle kept the kicks' scatter near 0.1 ps at tt, half the
# cost of 200 for a spread well under the kicks' own size.
ISF_KICKS = 20
ISF_CHARGE = 6e-15
ISF_SPACING = 2
ISF_STEPS_PER_CYCLE = 100
KICK_WIDTH = 20e-12

# reference leads of the detector runs: a toggling pair for the buffer's delay,
# then small leads of each sign, each after a large one of the other sign,
# because near its offset the sampler keeps its last decision
DETECTOR_TOGGLE = (200e-12, -200e-12)
DETECTOR_LEADS = (-6e-12, -3e-12, 0.0, 2e-12, 4e-12, 6.5e-12, 9.5e-12, 13e-12, 18e-12)
DETECTOR_RESET = 300e-12

NOISE_PHASES = 8
NOISE_NODES = ("a_p", "a_n", "b_p", "b_n")

# model runs
SETTLE_CYCLES = 2000
ANALYSIS_CYCLES = 1 << 15
LOCK_START = 2400
# 8 tones a decade from 30 kHz, and 10 MHz itself
TONE_HZ = tuple(30e3 * 10 ** (k / 8) for k in range(21)) + (10e6,)
TONE_VOLTS = 0.010
STEP_VOLTS = 0.010
# pushing after trim is held to 0.2 by its own row, so the supply runs take that bound
PUSHING_BOUND = 0.2
SUPPLY_RATIO = 15
# reference tones for the jitter transfer, small against the detector's spread
TONES = 12
TONE_SPAN = (0.5e6, 16e6)
TONE_PEAK = 0.5e-12
TRANSFER_CYCLES = 1 << 16
RAMP_KELVIN_PER_S = 10e3
RAMP_SECONDS = 1e-3
# forced lock path: the target at a band's mid-code frequency and one search count above it
FORCED_SEEDS = 20
FORCED_COUNTS = (0, 1)
FORCED_CYCLES = 2400
SEARCH_COUNT = 128


@dataclass
class Window:
    coarse: int
    fine: int
    pb: int
    cycles: int
    hz: float
    units: int = 0

    def codes(self, dac=TABLE_DAC):
        return decks.Codes(coarse=self.coarse, fine=self.fine, dac=dac, ratio=RATIO, pb=self.pb, prop=self.units)


def corner_sizing():
    name = os.environ.get("SIGNOFF_CORNER", "")
    return SIZING.get(name, SIZING["ss"])


def expected_hz(coarse, fine, sizing):
    """A first guess of a code's frequency, linear in capacitance between the band ends."""
    fastest, slowest = sizing
    share = (coarse + 2.0 * fine / 255) / 33
    return 1 / (1 / fastest + share * (1 / slowest - 1 / fastest))


def schedule(windows, start=START):
    """Begin and end of each window, and the times its codes change."""
    bounds, changes, clock = [], [], start
    for index, window in enumerate(windows):
        if index:
            changes.append(clock)
        length = (SKIP + window.cycles + 1) * MARGIN / window.hz
        bounds.append((clock, clock + length))
        clock += length
    return bounds, changes, clock


def chain_lines(title, header, netlist, sources, divider=True, release=True):
    lines = [f"* {title}", spice.include_lines(header, netlist, ["analog/mmd.sp"] if divider else []),
             decks.kit_cell()]
    lines += decks.enable(release)
    lines += sources
    chain = decks.dco_chain()
    if not divider:
        # the divider's dynamic nodes have no operating point, and outbuf
        # isolates it from the ring, so a DC analysis leaves it out
        chain = [line for line in chain if not line.startswith("xmmd")]
    return lines + chain


def ring_edges(path):
    wave = spice.read_wrdata(path)
    return measure.crossings(wave["time"], wave["v(a_p)"] - wave["v(a_n)"], 0.0, "rise")


def window_run(header, netlist, folder, name, windows, step, dac=TABLE_DAC, after=()):
    """One transient through the windows; returns the ring's rising edges, bounds and mean vrail.

    AFTER holds control lines run once the transient is written.
    """
    vdd = decks.corner_vdd()
    bounds, changes, stop = schedule(windows)
    sources = decks.stepped_sources([(window.codes(dac), None) for window in windows], changes, vdd)
    lines = chain_lines(f"model block run ({name})", header, netlist, sources)
    body = [*spice.transient(name, ["v(a_p)", "v(a_n)", "v(vrail)"], step, stop), *after]
    spice.run("\n".join(lines) + "\n" + spice.control("\n".join(body)) + "\n.end\n", name, folder)
    wave = spice.read_wrdata(Path(folder) / f"{name}.txt")
    edges = measure.crossings(wave["time"], wave["v(a_p)"] - wave["v(a_n)"], 0.0, "rise")
    rail = decks.window_mean(wave["time"], wave["v(vrail)"], bounds[-1][0], min(bounds[-1][1], wave["time"][-1]))
    return edges, bounds, changes, rail


def window_hz(edges, bounds, windows):
    """Frequency of each window over exactly its counted cycles after SKIP edges."""
    result = []
    for (begin, end), window in zip(bounds, windows):
        inside = edges[(edges >= begin) & (edges <= end)][SKIP:]
        if inside.size < window.cycles + 1:
            raise spice.SpiceError(f"window at {begin:.4g} s has {inside.size} edges, "
                                   f"{window.cycles + 1} needed")
        result.append(window.cycles / (inside[window.cycles] - inside[0]))
    return result


def band_runs(header, netlist, folder, sizing):
    """Fine-0 and fine-255 frequencies of the coarse bits, and band 16's fine shape."""
    def run(item):
        name, codes = item
        windows = [Window(coarse, fine, 1, BAND_CYCLES, expected_hz(coarse, fine, sizing)) for coarse, fine in codes]
        step = 1 / (STEPS_PER_CYCLE * 1.1 * max(window.hz for window in windows))
        edges, bounds, _, rail = window_run(header, netlist, folder, name, windows, step)
        return dict(zip(codes, window_hz(edges, bounds, windows))), rail

    fast, _ = run(("bands_fast", FAST_CODES))
    slow, rail = run(("bands_slow", SLOW_CODES))
    found = {**fast, **slow}
    return found, rail


def lock_band(found, target=RATIO * REFERENCE_HZ):
    """Band whose fine-128 frequency, by the table's interpolation, lies nearest the target."""
    draft = Dco(draft_table(found, rail=1.0, unit=1e-13))
    return min(range(32), key=lambda code: abs(draft.frequency(code, 128) - target))


def draft_table(found, rail, unit, temperature=27.0, temperatures=TEMPERATURES, gains=(1.0, 1.0, 1.0),
                kicks=None):
    fast = {coarse: hz for (coarse, fine), hz in found.items() if fine == 0}
    slow = {coarse: hz for (coarse, fine), hz in found.items() if fine == 255}
    shape = {fine: hz for (coarse, fine), hz in found.items() if coarse == 16}
    zero_kicks = dict.fromkeys(["pb_rise", "pb_fall", "fine_lsb_up", "fine_lsb_down", "fine_all_up",
                                "fine_all_down"], 0.0)
    return tables.table(
        os.environ.get("SIGNOFF_CORNER", "corner"), temperature, rail, TABLE_DAC, fast, slow, shape,
        1 / fast[16], unit, temperatures, gains, {0: 0.0, 1: 0.0, 3: 0.0}, kicks or zero_kicks)


def lock_step(hz):
    """Time step of the lock band's runs, which compare frequencies and so share it."""
    return 1 / (STEPS_PER_CYCLE * 1.2 * hz)


def step_run(header, netlist, folder, band, hz, corner_temperature, units, heated=True):
    """Step of one proportional unit and the kicks of pb and the fine code in the lock band,
    with pb switching UNITS units, then, if HEATED, the band's frequency at the other two of
    -40, 27 and 125 C over the same start and first window (else gains of one)."""
    if corner_temperature not in TEMPERATURES:
        raise spice.SpiceError(f"corner temperature {corner_temperature} is not one of {TEMPERATURES}")
    if not 1 <= units <= 7:
        raise spice.SpiceError(f"{units} proportional units give no pb step to measure")
    others = [value for value in TEMPERATURES if value != corner_temperature] if heated else []
    # the first window is long enough for a ring a fifth slower at another temperature
    windows = [Window(band, fine, pb, STEP_CYCLES, hz / (1.25 if index == 0 else 1.05), units)
               for index, (pb, fine) in enumerate(STEP_WINDOWS)]
    step = lock_step(hz)
    first_end = schedule(windows)[0][0][1]
    heating = []
    for index, temperature in enumerate(others):
        heating += [f"option temp={temperature:g}", f"tran {step:.4e} {first_end:.6e} 0 {step:.4e}",
                    f"wrdata temperature_{index}.txt v(a_p) v(a_n)"]
    edges, bounds, changes, rail = window_run(header, netlist, folder, "steps", windows, step, after=heating)

    lines = ring.window_lines(edges, bounds)
    periods = [line.period for line in lines]
    unit = (periods[1] - (periods[0] + periods[2]) / 2) / units
    kicks = {name: ring.kick(before, after, when) / (units if name.startswith("pb") else 1)
             for name, before, after, when in zip(KICK_NAMES, lines, lines[1:], changes)}

    own = window_hz(edges, bounds[:1], windows[:1])[0]
    found = {corner_temperature: own}
    for index, temperature in enumerate(others):
        heated = ring_edges(Path(folder) / f"temperature_{index}.txt")
        found[temperature] = window_hz(heated, bounds[:1], windows[:1])[0]
    gains = [found.get(value, own) / own for value in TEMPERATURES]
    return unit, kicks, rail, periods[0], gains


def isf_run(header, netlist, folder, band, period):
    """Edge shifts of charge kicks on a_p over the cycle, and the node voltages of one clean cycle."""
    vdd = decks.corner_vdd()
    first = START + 3 * period
    kicks, points = [], ["0 0"]
    for index in range(ISF_KICKS):
        when = first + index * ISF_SPACING * period + index * period / ISF_KICKS
        charge = ISF_CHARGE if index % 2 == 0 else -ISF_CHARGE
        kicks.append((when, charge))
        peak = 2 * charge / KICK_WIDTH
        points += [f"{when:.6e} 0", f"{when + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{when + KICK_WIDTH:.6e} 0"]
    stop = kicks[-1][0] + 3 * period
    step = period / ISF_STEPS_PER_CYCLE
    sources = decks.stepped_sources([(Window(band, 128, 1, 0, 0).codes(), None)], [], vdd)
    sources.append("ikick 0 a_p pwl(" + " ".join(points) + ")")
    lines = chain_lines("model block run (impulse sensitivity)", header, netlist, sources)
    body = spice.transient("isf", [f"v({node})" for node in NOISE_NODES], step, stop)
    spice.run("\n".join(lines) + "\n" + spice.control("\n".join(body)) + "\n.end\n", "isf", folder)
    wave = spice.read_wrdata(Path(folder) / "isf.txt")
    edges = measure.crossings(wave["time"], wave["v(a_p)"] - wave["v(a_n)"], 0.0, "rise")
    times = np.array([when for when, _ in kicks])
    steps, residual = ring.kick_steps(edges[edges > START], times)
    sensitivity = ring.Sensitivity(ring.kick_phases(edges, times), steps, [charge for _, charge in kicks])

    # bias points over the last whole cycle before the first kick
    clean = edges[edges < first - period / 4]
    if clean.size < 2:
        raise spice.SpiceError("no whole ring cycle before the first kick")
    origin, length = clean[-2], clean[-1] - clean[-2]
    phases = np.arange(NOISE_PHASES) / NOISE_PHASES
    bias = [[float(np.interp(origin + phase * length, wave["time"], wave[f"v({node})"])) for node in NOISE_NODES]
            for phase in phases]
    return sensitivity, residual, phases, bias


def noise_run(header, netlist, folder, band, bias):
    """Noise current into a_p held at each bias point, by .noise on the chain without its divider."""
    vdd = decks.corner_vdd()
    sources = decks.stepped_sources([(Window(band, 128, 1, 0, 0).codes(), None)], [], vdd)
    holds = []
    for node, level in zip(NOISE_NODES, bias[0]):
        holds += [f"vhold_{node} {node} 0 dc {level:.5f} ac 1", f"hsense_{node} sense_{node} 0 vhold_{node} 1"]
    lines = chain_lines("model block run (device noise)", header, netlist, sources + holds, divider=False,
                        release=False)
    # KLU breaks .noise, so the sparse solver is chosen
    body = ["option sparse", "set wr_singlescale", "set numdgt=10"]
    for index, levels in enumerate(bias):
        body += [f"alter vhold_{node} dc = {level:.5f}" for node, level in zip(NOISE_NODES, levels)]
        body += ["noise v(sense_a_p) vhold_a_p dec 5 1k 3g", f"wrdata noise_{index}.txt noise1.onoise_spectrum",
                 "destroy all"]
    spice.run("\n".join(lines) + "\n" + spice.control("\n".join(body)) + "\n.end\n", "noise", folder)
    rows = []
    for index in range(len(bias)):
        path = Path(folder) / f"noise_{index}.txt"
        if not path.exists():
            raise spice.SpiceError(f"no noise spectrum {path}")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 or data.shape[0] < 20 or not np.all(np.isfinite(data)):
            raise spice.SpiceError(f"{path} is not a noise spectrum")
        rows.append(data)
    frequencies = rows[0][:, 0]
    if any(not np.array_equal(row[:, 0], frequencies) for row in rows):
        raise spice.SpiceError("the noise spectra have different frequencies")
    return frequencies, np.array([row[:, 1] ** 2 for row in rows])


def detector_run(header, netlist, folder):
    """The transistor detector's offset and metastable width, from the smallest lead of each
    sign that changes its decision."""
    bbpd = load_block_bench("bbpd")
    vdd = decks.corner_vdd()
    includes = spice.include_lines(header, netlist)

    def decided(name, leads, shift):
        spice.run(bbpd.deck(includes, leads, name, shift), name, folder)
        wave = spice.read_wrdata(Path(folder) / f"{name}.txt")
        return bbpd.decisions(wave, vdd, len(leads))

    toggled = decided("detector_toggle", DETECTOR_TOGGLE, 0.0)
    if [bool(row[1]) for row in toggled] != [lead > 0 for lead in DETECTOR_TOGGLE]:
        raise spice.SpiceError("the detector does not follow a 200 ps lead and lag")
    delay = -float(np.mean([row[0] - lead for row, lead in zip(toggled, DETECTOR_TOGGLE)]))
    sequence = []
    for lead in DETECTOR_LEADS:
        sequence += [-DETECTOR_RESET, lead, DETECTOR_RESET, -lead]
    rows = decided("detector_leads", sequence, delay)
    rises = rows[1::4]
    falls = rows[3::4]
    try:
        return (threshold([row[0] for row in rises], [bool(row[1]) for row in rises], 1),
                threshold([row[0] for row in falls], [not row[1] for row in falls], -1))
    except ValueError as error:
        raise spice.SpiceError(f"detector: {error}") from None


def load_block_bench(name):
    """A block testbench script of benches/blocks as a module, for its deck and decisions."""
    import importlib.util

    sys.path.insert(1, str(ROOT / "benches" / "blocks"))
    spec = importlib.util.spec_from_file_location(f"block_{name}", ROOT / "benches" / "blocks" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table_blocks(header, netlist, folder, heated=True):
    """The block runs of the DCO table and the detector, and the table made from them.

    Without HEATED the table keeps the corner's temperature alone.
    """
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    found, rail = band_runs(header, netlist, folder, corner_sizing())
    band = lock_band(found)
    hz = Dco(draft_table(found, rail, 1e-13)).frequency(band, 128)

    units = control.read_gain_table()[band]
    unit, kicks, rail, unloaded, gains = step_run(header, netlist, folder, band, hz, temperature, units,
                                                   heated)
    rise, fall = detector_run(header, netlist, folder)

    vdd = decks.corner_vdd()
    content = draft_table(found, rail, unit, temperature, TEMPERATURES, gains, kicks)
    content["rail_levels"] = {"0": vdd - rail + 0.025, "1": vdd - rail, "3": vdd - rail - 0.025}
    content["unit_period_s"] = [float(unloaded)]
    return dict(dco=Dco(content), band=band, hz=hz, units=units, unit=unit, kicks=kicks,
                detector=Detector.from_thresholds(rise, fall))


def blocks(header, netlist, folder):
    """Every block run the model needs, and the DCO table and noise made from them."""
    found = table_blocks(header, netlist, folder)
    sensitivity, residual, phases, bias = isf_run(header, netlist, folder, found["band"], 1 / found["hz"])
    frequencies, densities = noise_run(header, netlist, folder, found["band"], bias)
    density = ring.frequency_noise(sensitivity, phases, frequencies, densities)
    return dict(found, residual=residual, sensitivity=sensitivity, noise=DcoNoise(frequencies, density),
                noise_frequencies=frequencies, noise_density=density)


def locked_codes(record, start):
    """Coarse, median fine and units held from START on."""
    return int(record.coarse[-1]), int(np.median(record.fine[start:])), int(record.prop[-1])


def ratio_figures(dco, noise_model, offset, width, ratio, seed):
    """Jitter, bandwidth, spur and lock time at one N from one long run."""
    registers = {control.TRIM_12 + ratio - 12: TABLE_DAC}
    cycles = LOCK_START + SETTLE_CYCLES + ANALYSIS_CYCLES
    record = Loop(dco, ratio, registers=registers, detector=Detector(offset, width), dco_noise=noise_model,
                  seed=seed, trace=True).run(cycles)
    locked = lock_cycle(record)
    start = LOCK_START + SETTLE_CYCLES
    if locked is None or locked > start:
        # no lock before the analysis, so the run's length is a lower bound of the lock time
        period = 1 / REFERENCE_HZ
        errors = np.nan_to_num(record.error[start:], nan=period / 2)
        return dict(jitter=figures.jitter(errors), bandwidth=None, lock=cycles / REFERENCE_HZ, locked=False,
                    band=int(record.coarse[-1]), units=int(record.prop[-1]), spread=float(np.std(errors)),
                    spur=None)
    coarse, fine, units = locked_codes(record, start)
    frequency = dco.frequency(coarse, fine)
    step = (dco.frequency(coarse, fine, units, 1) - dco.frequency(coarse, fine, units, 0)) / frequency
    lsb = (dco.frequency(coarse, fine) - dco.frequency(coarse, min(fine + 1, 255))) / frequency
    ki = units * control.RESET_VALUES[control.KI_UNIT]
    gain = figures.detector_gain(record.error[start:], offset, width)
    linear, _ = figures.loop_bandwidth(step, lsb, ki, gain)
    bandwidth, peak = transfer_run(dco, noise_model, offset, width, ratio, seed)
    carrier = ratio * REFERENCE_HZ
    period = 1 / REFERENCE_HZ
    return dict(
        jitter=figures.jitter(record.tie[start:]),
        bandwidth=bandwidth, peak=peak, linear=linear, step=step, lsb=lsb, units=units, band=coarse,
        spread=float(np.std(record.error[start:])),
        spur=figures.spur(record.trace, carrier, REFERENCE_HZ, start * period, (cycles - 1) * period),
        lock=locked / REFERENCE_HZ, locked=True,
    )


def transfer_run(dco, noise_model, offset, width, ratio, seed):
    """Jitter transfer at a set of reference tones, from the output's own response to each, and its -3 dB point."""
    registers = {control.TRIM_12 + ratio - 12: TABLE_DAC}
    start = LOCK_START + SETTLE_CYCLES
    cycles = start + TRANSFER_CYCLES
    wanted = np.logspace(math.log10(TONE_SPAN[0]), math.log10(TONE_SPAN[1]), TONES)
    frequencies = noise.bin_frequencies(REFERENCE_HZ, TRANSFER_CYCLES, wanted)
    rng = np.random.default_rng(seed)
    time_s = (np.arange(cycles) - start) / REFERENCE_HZ
    modulation = sum(TONE_PEAK * np.cos(2 * math.pi * frequency * time_s + rng.uniform(0, 2 * math.pi))
                     for frequency in frequencies)
    modulation[:start] = 0.0
    record = Loop(dco, ratio, registers=registers, detector=Detector(offset, width), dco_noise=noise_model,
                  seed=seed, reference=modulation).run(cycles)
    locked = lock_cycle(record)
    if locked is None or locked > start:
        return None, None
    gains = [noise.tone(record.tie[start:], REFERENCE_HZ, frequency)
             / noise.tone(modulation[start:], REFERENCE_HZ, frequency) for frequency in frequencies]
    return noise.bandwidth(frequencies, gains), float(np.max(np.abs(gains)))


def stress(dco, offset, width, ratio, seed, supply=None, temperature=None):
    """Lock held with one divider edge a cycle from LOCK_START to the end, the largest |e| there
    and the number of cycles whose divider count was not one."""
    registers = {control.TRIM_12 + ratio - 12: TABLE_DAC}
    cycles = len(supply if supply is not None else temperature)
    record = Loop(dco, ratio, registers=registers, detector=Detector(offset, width), seed=seed, supply=supply,
                  temperature=temperature).run(cycles)
    errors = record.error[LOCK_START:]
    worst = float(np.max(np.abs(errors))) if np.all(np.isfinite(errors)) else math.inf
    slips = int(np.count_nonzero(np.diff(np.asarray(record.count[LOCK_START - 1:])) != 1))
    return held(record, LOCK_START), worst, slips


def supply_runs(content, offset, width, ratio, seed, pushings=(PUSHING_BOUND, -PUSHING_BOUND)):
    """Each supply tone and the step, from LOCK_START on, at each pushing given."""
    vdd = decks.corner_vdd()
    results = {}
    for pushing in pushings:
        dco = Dco({**content, "dac_pushing": [pushing] * 2})
        for tone in TONE_HZ:
            cycles = LOCK_START + max(2000, int(3 * REFERENCE_HZ / tone))
            time_s = (np.arange(cycles) - LOCK_START) / REFERENCE_HZ
            supply = vdd + np.where(time_s > 0, TONE_VOLTS * np.sin(2 * math.pi * tone * time_s), 0.0)
            results[(pushing, tone)] = stress(dco, offset, width, ratio, seed, supply=supply)
        cycles = LOCK_START + 3000
        supply = vdd + np.where(np.arange(cycles) > LOCK_START, STEP_VOLTS, 0.0)
        results[(pushing, "step")] = stress(dco, offset, width, ratio, seed, supply=supply)
    return results


def corner_pushing(ratio):
    """The pushing of the corner's trimmed DCO at RATIO, from the committed pushing sweep."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner is None:
        raise tables.TableError("SIGNOFF_CORNER is not set, so the corner's pushing sweep is unknown")
    return tables.measured_pushing(ROOT / "model" / "data" / f"pushing_{corner}.csv", ratio)


def ramp_run(dco, offset, width, ratio, seed):
    """A warm-up of 10 C in 1 ms from LOCK_START, from the corner's temperature or ending at 125 C."""
    rise = RAMP_KELVIN_PER_S * RAMP_SECONDS
    first = min(dco.temperature, TEMPERATURES[-1] - rise)
    cycles = LOCK_START + int(RAMP_SECONDS * REFERENCE_HZ)
    time_s = np.clip((np.arange(cycles) - LOCK_START) / REFERENCE_HZ, 0, None)
    kept, worst, _ = stress(dco, offset, width, ratio, seed, temperature=first + RAMP_KELVIN_PER_S * time_s)
    return kept, worst, first, first + rise


def forced_target(dco, ratio, counts):
    """Band whose mid-code frequency lies nearest the ratio's, and the target COUNTS search
    counts above that frequency."""
    band = min(range(32), key=lambda code: abs(dco.frequency(code, 128) - ratio * REFERENCE_HZ))
    return band, dco.frequency(band, 128) * (1 + counts / SEARCH_COUNT)


def forced_locks(dco, noise_model, offset, width):
    """Lock cycles, or None, at each N and forced target over FORCED_SEEDS seeds."""
    found = {}
    for ratio in (12, 13, 14, 15):
        registers = {control.TRIM_12 + ratio - 12: TABLE_DAC}
        for counts in FORCED_COUNTS:
            band, target = forced_target(dco, ratio, counts)
            locks = []
            for seed in range(1, FORCED_SEEDS + 1):
                record = Loop(dco, ratio, registers=registers, detector=Detector(offset, width),
                              dco_noise=noise_model, seed=seed, reference_hz=target / ratio).run(FORCED_CYCLES)
                locks.append(lock_cycle(record))
            found[(ratio, counts)] = (band, locks)
    return found


def megahertz(value):
    return "not taken" if value is None else f"{value / 1e6:.2f} MHz"


def main():
    started = time.monotonic()
    header, netlist, folder = spice.corner()
    found = blocks(header, netlist, folder)
    block_seconds = time.monotonic() - started
    dco = found["dco"]
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    (Path(folder) / "dco_table.toml").write_text(
        table_text(dco.table, f"generated by benches/model.py at corner {corner}, the DCO table of this run"))
    rows = [f"# generated by benches/model.py at corner {corner}, DCO frequency noise S_y from .noise and the ISF",
            "frequency_hz,s_y_per_hz"]
    rows += [f"{frequency:.6e},{density:.6e}" for frequency, density in
             zip(found["noise_frequencies"], found["noise_density"])]
    (Path(folder) / "dco_noise.csv").write_text("\n".join(rows) + "\n")
    detector = found["detector"]
    (Path(folder) / "detector.csv").write_text(
        f"# generated by benches/model.py at corner {corner}, the transistor detector of this run\n"
        f"offset_s,width_s\n{detector.offset:.6e},{detector.width:.6e}\n")

    model_started = time.monotonic()
    offset, width = found["detector"].offset, found["detector"].width
    per_ratio = {ratio: ratio_figures(dco, found["noise"], offset, width, ratio, seed=ratio)
                 for ratio in (12, 13, 14, 15)}
    pushing = corner_pushing(SUPPLY_RATIO)
    supply = supply_runs(dco.table, offset, width, SUPPLY_RATIO, seed=5)
    measured = supply_runs(dco.table, offset, width, SUPPLY_RATIO, seed=5, pushings=(pushing,))
    forced = forced_locks(dco, found["noise"], offset, width)
    ramp_held, ramp_worst, ramp_from, ramp_to = ramp_run(dco, offset, width, 15, 6)

    carrier = RATIO * REFERENCE_HZ
    offsets = [1e4, 1e5, 1e6, 1e7]
    levels = found["noise"].phase_noise(carrier, offsets)
    print(f"lock band {found['band']}, unit step {found['unit'] * 1e12:.4f} ps from {found['units']} units, "
          f"ISF fit residual {found['residual'] * 1e12:.3f} ps rms")
    print("free-running DCO phase noise at 672 MHz, estimate from .noise and the ISF: "
          + ", ".join(f"{level:.1f} dBc/Hz at {where:.0e} Hz" for where, level in zip(offsets, levels)))
    print(f"detector offset {offset * 1e12:.2f} ps, metastable width {width * 1e12:.2f} ps")
    print("kicks (ps): " + ", ".join(f"{name} {value * 1e12:.4f}" for name, value in found["kicks"].items()))
    for ratio, values in per_ratio.items():
        if not values["locked"]:
            print(f"ratio {ratio}: no lock in {values['lock'] * 1e6:.0f} us (band {values['band']}, units "
                  f"{values['units']}), so the bandwidth and spur are not taken; jitter of the unlocked run "
                  f"{values['jitter'] * 1e12:.1f} ps")
            continue
        print(f"ratio {ratio}: band {values['band']}, units {values['units']}, step {values['step'] * 1e6:.1f} ppm, "
              f"fine lsb {values['lsb'] * 1e6:.1f} ppm, detector spread {values['spread'] * 1e12:.2f} ps, "
              f"jitter {values['jitter'] * 1e12:.2f} ps, bandwidth {megahertz(values['bandwidth'])} "
              f"(peak {values['peak'] or math.nan:.2f}, linearised {megahertz(values['linear'])}), "
              f"spur {values['spur']:.1f} dBc, lock {values['lock'] * 1e6:.1f} us")
    for (level, tone), (kept, worst, slips) in {**supply, **measured}.items():
        what = "10 mV step" if tone == "step" else f"20 mVpp tone at {tone / 1e3:.1f} kHz"
        print(f"pushing {level:+.3f}, {what}: lock {'held' if kept else 'lost'}, "
              f"{slips} slips, largest error {worst * 1e12:.0f} ps")
    for (ratio, counts), (band, locks) in forced.items():
        taken = [cycles for cycles in locks if cycles is not None]
        print(f"forced path N = {ratio}, band {band}, target {counts} counts above its mid code: "
              f"{len(taken)} of {len(locks)} seeds locked, longest "
              f"{max(taken) / REFERENCE_HZ * 1e6 if taken else math.nan:.1f} us, median "
              f"{np.median(taken) / REFERENCE_HZ * 1e6 if taken else math.nan:.1f} us")
    print(f"warm-up {ramp_from:g} to {ramp_to:g} C in 1 ms: lock {'held' if ramp_held else 'lost'}, "
          f"largest error {ramp_worst * 1e12:.0f} ps")

    cpu = spice.cpu_seconds()
    every = per_ratio.values()
    print(f"jitter_ps = {max(values['jitter'] for values in every) * 1e12:.3f}")
    print(f"lock_us = {max(values['lock'] for values in every) * 1e6:.2f}")
    if all(values["locked"] for values in every):
        print(f"spur_dbc = {max(values['spur'] for values in every):.2f}")
    if all(values["locked"] and values["bandwidth"] is not None for values in every):
        print(f"bw_mhz = {max(values['bandwidth'] for values in every) / 1e6:.3f}")
        print(f"peaking_db = {figures.peaking_db([values['peak'] for values in every]):.2f}")
    else:
        print("the jitter transfer was not taken at every N, because a run did not lock")
    print(f"supply_held = {int(all(kept for kept, _, _ in supply.values()))}")
    print(f"supply_slips = {sum(slips for _, _, slips in supply.values())}")
    print(f"supply_error_ps = {max(worst for _, worst, _ in supply.values()) * 1e12:.1f}")
    print(f"pushing_measured = {pushing:.4f}")
    print(f"supply_error_measured_ps = {max(worst for _, worst, _ in measured.values()) * 1e12:.1f}")
    every_lock = [cycles for _, locks in forced.values() for cycles in locks]
    if all(cycles is not None for cycles in every_lock):
        print(f"lock_forced_us = {max(every_lock) / REFERENCE_HZ * 1e6:.2f}")
    else:
        print(f"lock_forced_unlocked = {sum(cycles is None for cycles in every_lock)}")
    print(f"ramp_held = {int(ramp_held)}")
    print(f"block_s = {block_seconds:.0f}")
    print(f"model_s = {time.monotonic() - model_started:.0f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
