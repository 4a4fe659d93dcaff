"""Triode-bias trim on the transistor DCO chain, with the code the trim logic would reach or one next to it."""

import csv
import dataclasses
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402

CODES = 128
LEVELS = ("high", "low")
REFERENCE_HZ = 48e6

# A half-integer count of steps a cycle makes the beat between the time grid and
# the ring repeat every two cycles, so it averages out of even-cycle windows
# instead of moving a short window's frequency by up to 1.5e-4.
STEPS_PER_CYCLE = 50.5

START = 20e-9
MARGIN = 1.1

# survey windows only place the null to a few codes, but a jump of 32 codes kicks
# the coarse string through its switches' gates and takes some 30 ns to settle.
SURVEY_CODES = (24, 64)

# The difference flattens where the triode branch turns off, often above code 64,
# so the line through codes 24 and 64 once placed nulls at 115 to 120 that lay
# past 127. A band whose surveyed differences are all positive is surveyed again
# at code 127, in a transient of its own so that no large code step kicks the
# string, and its windows are sized for a ring up to a quarter slower than the
# band table's, which is read at code 64.
SURVEY_TOP = 127
SURVEY_TOP_SPEED = 0.75
SURVEY_SKIP = 1
SURVEY_CYCLES = 4
SURVEY_DAC_SETTLE = 30e-9
SURVEY_RAIL_SETTLE = 10e-9

# a step of one or two codes settles within about 20 ns, and a residue of
# 0.1 mV at vg already moves f by 2e-5
SKIP = 1
CYCLES = 6
DAC_SETTLE = 20e-9
RAIL_SETTLE = 10e-9

# a code that opens its own transient waits longer than one that follows a DAC
# step, because 20 ns after the ring starts the difference can still read up
# to 60 kHz off, where 20 ns after a one-code step it reads about 25 kHz off
CONFIRM_START = 40e-9

# A confirming window reads the difference to about 60 kHz, some half a code,
# and a neighbour measured only for its sign costs a transient of its own. One
# code therefore places the null where the survey's slope puts it within REACH
# codes, and a bracket of opposite signs where it is at most BRACKET codes
# wide. Either can then differ from the logic's result by one code.
REACH = 1.0
BRACKET = 2

# band search windows, at mid-scale gate bias; the window lengths take the slowest
# corner's period (about 1.05 ns + 78 ps a coarse code) and the step the fastest
BAND_CODES = (4, 16, 28)
BAND_CYCLES = 2
BAND_START = 8e-9
SLOW_PERIOD = (1.05e-9, 78e-12)
FASTEST_HZ = 1.3e9


@dataclass
class Span:
    """One window of a transient: codes, supply, its length in cycles and a tag."""
    codes: decks.Codes
    hz: float
    supply: object = None
    cycles: int = CYCLES
    skip: int = SKIP
    tag: object = None


@dataclass
class Band:
    ratio: int
    coarse: int
    fine: int = 128
    hz: float = 0.0

    def codes(self, dac=64, level="middle", pb=0):
        return decks.Codes(coarse=self.coarse, fine=self.fine, dac=dac, ratio=self.ratio,
                           step=decks.RAIL_STEP[level], pb=pb)


@dataclass
class Trim:
    band: Band
    code: int
    fail: bool
    differences: dict = field(default_factory=dict)
    rails: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)


def run_spans(header, netlist, folder, name, spans, step, buffer=False, dac_settle=DAC_SETTLE,
              rail_settle=RAIL_SETTLE, probes=("vrail",), start=START):
    """Frequency and probe means of every span, in one transient from one ring start."""
    if not spans:
        raise ValueError("no spans")
    found = decks.windows(header, netlist, folder, [(span.codes, span.supply) for span in spans], name=name,
                          cycles=[span.cycles for span in spans], skip=[span.skip for span in spans],
                          slowest=[span.hz / MARGIN for span in spans], start=start, step=step,
                          probes=probes, dac_settle=dac_settle, rail_settle=rail_settle,
                          node=("a_p", "a_n"), exact=True, buffer=buffer)
    return list(zip(spans, found))


def step_for(hz, steps=STEPS_PER_CYCLE):
    return 1 / (steps * hz)


def band_table(header, netlist, folder, name="bands", dac=64, buffer=False, steps=STEPS_PER_CYCLE):
    """Frequency at fine mid-code of each coarse code in BAND_CODES, STEPS time steps a cycle at FASTEST_HZ."""
    spans = [Span(decks.Codes(coarse=coarse, fine=128, dac=dac), 1 / (SLOW_PERIOD[0] + SLOW_PERIOD[1] * (coarse + 1)),
                  cycles=BAND_CYCLES, skip=SURVEY_SKIP, tag=coarse) for coarse in BAND_CODES]
    results = run_spans(header, netlist, folder, name, spans, step_for(FASTEST_HZ, steps), buffer=buffer,
                        dac_settle=0.0, rail_settle=0.0, probes=(), start=BAND_START)
    return {span.tag: window.hz for span, window in results}


def period_model(table):
    """Period against coarse code, piecewise linear through the measured codes and extended past them."""
    codes = np.array(sorted(table), dtype=float)
    periods = np.array([1 / table[int(code)] for code in codes])
    if codes.size < 2 or not np.all(np.isfinite(periods)) or np.any(np.diff(periods) <= 0):
        raise ValueError(f"the period does not grow with the coarse code: {table}")

    def period(coarse):
        if coarse < codes[0]:
            index = 0
        elif coarse > codes[-1]:
            index = codes.size - 2
        else:
            return float(np.interp(coarse, codes, periods))
        slope = (periods[index + 1] - periods[index]) / (codes[index + 1] - codes[index])
        return float(periods[index] + slope * (coarse - codes[index]))
    return period


def searched_band(period, target):
    """The coarse code the band search ends on: the largest code still faster than TARGET at mid fine.

    A higher code means more capacitance, so the search keeps a trial bit while
    the divided DCO still outruns the reference.
    """
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        if 1 / period(trial) > target:
            code = trial
    return code


def bands_for(table, ratios):
    period = period_model(table)
    result = []
    for ratio in ratios:
        coarse = searched_band(period, ratio * REFERENCE_HZ)
        result.append(Band(ratio, coarse, 128, 1 / period(coarse)))
    return result


def difference_spans(band, codes, cycles=CYCLES, skip=SKIP):
    """Upper and lower rail windows of each code, ordered so the rail steps once a code."""
    spans = []
    for index, code in enumerate(codes):
        levels = LEVELS if index % 2 == 0 else LEVELS[::-1]
        spans += [Span(band.codes(code, level), band.hz, cycles=cycles, skip=skip, tag=(band.ratio, code, level))
                  for level in levels]
    return spans


def collect(results, trims):
    """Fill each band's differences and rail levels from tagged windows."""
    points = {span.tag: window for span, window in results if is_difference(span)}
    for (ratio, code, level), window in points.items():
        other = points.get((ratio, code, "low" if level == "high" else "high"))
        if other is None or level != "high":
            continue
        trims[ratio].differences[code] = window.hz - other.hz
        trims[ratio].levels[code] = (window.hz + other.hz) / 2
        trims[ratio].rails[code] = (other.means.get("vrail"), window.means.get("vrail"))


def bracketed_null(codes, values):
    """The first zero of VALUES over ascending CODES, linear between a pair of opposite sign, or None."""
    for (low, d_low), (high, d_high) in zip(zip(codes, values), zip(codes[1:], values[1:])):
        if d_low == 0:
            return float(low)
        if np.sign(d_low) != np.sign(d_high):
            return low + (high - low) * d_low / (d_low - d_high)
    return None


def interpolated_null(differences):
    """Fractional code where f_upper - f_lower crosses zero, between the nearest codes around it.

    Inside a sign change the parabola through the pair and its nearer
    neighbour is used where a third code is measured, and the line otherwise.
    Without a sign change the line through the two codes nearest the smaller
    difference is extended, and the result is clipped to the code range.
    """
    codes = sorted(differences)
    if len(codes) < 2:
        raise ValueError("two codes at least are needed to place the null")
    values = [differences[code] for code in codes]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"differences are not finite: {differences}")
    bracketed = bracketed_null(codes, values)
    if bracketed is not None:
        return curved_null(codes, values, bracketed)
    nearest = int(np.argmin(np.abs(values)))
    pair = (nearest - 1, nearest) if nearest == len(codes) - 1 else (nearest, nearest + 1)
    (low, high), (d_low, d_high) = [codes[i] for i in pair], [values[i] for i in pair]
    if d_low == d_high:
        return float(codes[nearest])
    return float(min(max(low + (high - low) * d_low / (d_low - d_high), 0), CODES - 1))


def curved_null(codes, values, linear):
    """The root of the parabola through the bracket around LINEAR and its nearer neighbour, or LINEAR.

    The difference flattens where the triode branch turns off, so the chord
    from code 64 to 127 placed the null at fast devices, hot and low supply
    near 127 where it lies near 118.
    """
    pairs = [index for index in range(len(codes) - 1) if codes[index] <= linear <= codes[index + 1]]
    if len(codes) < 3 or not pairs or values[pairs[0]] == 0:
        return linear
    index = pairs[0]
    if index == 0:
        chosen = [0, 1, 2]
    elif index == len(codes) - 2:
        chosen = [index - 1, index, index + 1]
    else:
        outer = index - 1 if linear - codes[index - 1] <= codes[index + 2] - linear else index + 2
        chosen = sorted([index, index + 1, outer])
    fit = np.polyfit([codes[i] for i in chosen], [values[i] for i in chosen], 2)
    inside = [float(root.real) for root in np.roots(fit)
              if abs(root.imag) < 1e-9 and codes[index] <= root.real <= codes[index + 1]]
    return inside[0] if len(inside) == 1 else linear


def logic_code(differences, codes=CODES):
    """The trim logic's result from measured differences, or None where they can't decide it.

    Where two neighbouring codes change sign, the logic's binary search ends on
    that pair and keeps the code with the smaller difference, whatever path it
    took, as long as the difference is monotonic in the code. Where both end
    codes are measured and agree in sign, the logic fails and keeps the end
    code with the smaller difference.
    """
    for code in sorted(differences):
        if code + 1 in differences:
            low, high = differences[code], differences[code + 1]
            if low == 0:
                return code, False
            if high == 0:
                return code + 1, False
            if np.sign(low) != np.sign(high):
                return (code if abs(low) <= abs(high) else code + 1), False
    if 0 in differences and codes - 1 in differences:
        low, high = differences[0], differences[codes - 1]
        if np.sign(low) == np.sign(high):
            return (0 if abs(low) <= abs(high) else codes - 1), True
    return None


def nearest_code(null):
    """The code nearest NULL, the lower one on a tie as the logic keeps it."""
    return int(math.ceil(null - 0.5))


def placed_code(differences, slope, codes=CODES):
    """The code reported for one band from its confirming differences, or None while they can't place it.

    A neighbouring pair of opposite signs, or both end codes, decide as the
    logic does. Otherwise the null is interpolated inside the first bracket of
    opposite signs, if it is at most BRACKET codes wide, or extrapolated by
    SLOPE (Hz a code) from the smallest difference by at most REACH codes, and
    the nearest code is kept. A null past an end code is left to the end codes,
    where the logic's failure rule decides.
    """
    found = logic_code(differences, codes)
    if found is not None:
        return found
    if not differences:
        return None
    measured, values = checked(differences, slope)

    for (low, d_low), (high, d_high) in zip(zip(measured, values), zip(measured[1:], values[1:])):
        if np.sign(d_low) != np.sign(d_high):
            if high - low > BRACKET:
                return None
            return nearest_code(low + (high - low) * d_low / (d_low - d_high)), False

    nearest = min(measured, key=lambda code: abs(differences[code]))
    null = nearest - differences[nearest] / slope
    if abs(null - nearest) > REACH or not 0 <= null <= codes - 1:
        return None
    return nearest_code(null), False


def predicted_nulls(surveyed, bands):
    """Null of each band, linear in coarse code between the surveyed bands' nulls."""
    known = sorted((trim.band.coarse, interpolated_null(trim.differences)) for trim in surveyed)
    coarse = [item[0] for item in known]
    nulls = [item[1] for item in known]
    result = {}
    for band in bands:
        if len(known) == 1 or coarse[0] == coarse[-1]:
            value = nulls[0]
        else:
            value = nulls[0] + (band.coarse - coarse[0]) * (nulls[-1] - nulls[0]) / (coarse[-1] - coarse[0])
        result[band.ratio] = float(min(max(value, 0), CODES - 1))
    return result


def survey(header, netlist, folder, bands, name="trim_survey", chosen=None, codes=SURVEY_CODES, top=SURVEY_TOP):
    """Differences at CODES in the CHOSEN bands (the first and last of BANDS), in one transient.

    A chosen band whose differences are all positive is then surveyed at TOP
    in a second transient, unless TOP is None.
    """
    if chosen is None:
        chosen = [bands[0]] if len(bands) == 1 else [bands[0], bands[-1]]
    trims = {band.ratio: Trim(band, -1, False) for band in bands}
    spans = []
    for band in chosen:
        spans += difference_spans(band, codes, SURVEY_CYCLES, SURVEY_SKIP)
    results = run_spans(header, netlist, folder, name, spans, step_for(max(band.hz for band in chosen)),
                        dac_settle=SURVEY_DAC_SETTLE, rail_settle=SURVEY_RAIL_SETTLE)
    collect(results, trims)

    above = [band for band in chosen if top is not None and top not in codes
             and all(value > 0 for value in trims[band.ratio].differences.values())]
    if above:
        spans = []
        for band in above:
            spans += difference_spans(dataclasses.replace(band, hz=band.hz * SURVEY_TOP_SPEED), [top],
                                      SURVEY_CYCLES, SURVEY_SKIP)
        results = run_spans(header, netlist, folder, f"{name}_top", spans, step_for(max(band.hz for band in above)),
                            dac_settle=SURVEY_DAC_SETTLE, rail_settle=SURVEY_RAIL_SETTLE)
        collect(results, trims)
    return trims, [trims[band.ratio] for band in chosen]


def speed_at(surveyed, code):
    """Frequency at CODE against mid-scale code 64, from the surveyed bands' mean levels.

    Past the surveyed codes the line through the outer two is extended. The
    frequency flattens towards code 127 and steepens towards code 0, so the
    extended line errs slow at both ends, which only lengthens a window.
    """
    ratios = []
    for trim in surveyed:
        codes = sorted(trim.levels)
        hz = [trim.levels[item] for item in codes]
        if len(codes) < 2 or not all(math.isfinite(value) and value > 0 for value in hz):
            raise ValueError(f"band {trim.band.coarse} has no usable survey levels: {trim.levels}")
        ratios.append(level_at(codes, hz, code) / level_at(codes, hz, 64))
    if not ratios or not all(ratio > 0 for ratio in ratios):
        raise ValueError(f"no positive speed at code {code} from the survey")
    return float(np.mean(ratios))


def level_at(codes, values, code):
    """VALUES at CODE, linear between the measured codes and along the outer pair past them."""
    if codes[0] <= code <= codes[-1]:
        return float(np.interp(code, codes, values))
    index = 0 if code < codes[0] else len(codes) - 2
    slope = (values[index + 1] - values[index]) / (codes[index + 1] - codes[index])
    return float(values[index] + slope * (code - codes[index]))


class NotFalling(ValueError):
    """The surveyed difference does not fall with the code."""


def survey_slope(surveyed):
    """Mean slope of the difference over the surveyed bands below SURVEY_TOP, in Hz a code, which must fall.

    The difference flattens towards code 127, so the slope that the confirming
    codes step by comes from the lower codes.
    """
    slopes = []
    for trim in surveyed:
        codes = [code for code in sorted(trim.differences) if code < SURVEY_TOP]
        if len(codes) < 2:
            raise ValueError(f"band {trim.band.coarse} has {len(codes)} survey codes")
        values = [trim.differences[code] for code in codes]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"survey differences are not finite: {trim.differences}")
        slopes.append(np.polyfit(codes, values, 1)[0])
    if not slopes:
        raise ValueError("no surveyed band")
    slope = float(np.mean(slopes))
    if slope >= 0:
        raise NotFalling(f"the difference does not fall with the code: {slope:.4g} Hz a code")
    return slope


def checked(differences, slope):
    """Measured codes in order and their differences, once SLOPE falls and every difference is finite."""
    if not math.isfinite(slope) or slope >= 0:
        raise ValueError(f"slope {slope} Hz a code does not fall")
    measured = sorted(differences)
    values = [differences[code] for code in measured]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"differences are not finite: {differences}")
    return measured, values


def estimated_null(differences, slope, codes=CODES):
    """Fractional code of the null from the confirmed differences of one band.

    Between measured codes of opposite sign it is interpolated. Otherwise it
    is extrapolated with SLOPE (Hz a code) from the code of the smallest
    difference, and clipped to the code range.
    """
    if not differences:
        raise ValueError("no differences to place the null")
    measured, values = checked(differences, slope)
    bracketed = bracketed_null(measured, values)
    if bracketed is not None:
        return bracketed
    if values[-1] == 0:
        return float(measured[-1])
    nearest = min(measured, key=lambda code: abs(differences[code]))
    return float(min(max(nearest - differences[nearest] / slope, 0), codes - 1))


def next_code(null, measured, slope, codes=CODES):
    """The code to measure next in one band, or None once neither side has one left.

    The first is the code nearest NULL. Inside a bracket of opposite signs it
    is the inner code nearest NULL, and otherwise the code nearest NULL that
    lies at least one code past the smallest difference, on the side that
    SLOPE (Hz a code) points to. Where that side runs out, the far end code
    follows, which lets the logic's failure rule decide.
    """
    if not math.isfinite(null):
        raise ValueError(f"null {null} is not a code")
    if not measured:
        return int(min(max(round(null), 0), codes - 1))
    ordered = sorted(measured)
    for low, high in zip(ordered, ordered[1:]):
        if high - low > 1 and np.sign(measured[low]) != np.sign(measured[high]):
            return min(range(low + 1, high), key=lambda code: (abs(code - null), code))
    nearest = min(ordered, key=lambda code: abs(measured[code]))
    direction = 1 if measured[nearest] / slope < 0 else -1
    code = int(round(null))
    if (code - nearest) * direction < 1:
        code = nearest + direction
    while 0 <= code < codes and code in measured:
        code += direction
    if 0 <= code < codes:
        return code
    far = 0 if direction > 0 else codes - 1
    return None if far in measured else far


def band_order(bands, first):
    """FIRST, then each remaining band nearest in coarse code to one already placed."""
    placed = [band for band in bands if band in first]
    rest = [band for band in bands if band not in first]
    if not placed:
        raise ValueError("no band to start from")
    while rest:
        following = min(rest, key=lambda band: (min(abs(band.coarse - done.coarse) for done in placed),
                                                band.ratio))
        placed.append(following)
        rest.remove(following)
    return placed


def search(header, netlist, folder, bands, extra=None, rounds=8, name="trim", chosen=None,
           survey_codes=SURVEY_CODES):
    """The logic's trim code in each band, from a survey and then one code a transient.

    The survey places the null in the CHOSEN bands (by default the first and
    last), which are confirmed first. Each band then runs one code a
    transient, at its own time step, from the code nearest the null of the
    nearest band already placed and on by the survey's slope, until its
    differences place the code (placed_code). EXTRA(band, code) gives spans
    that then run at each band's final code, in a transient of their own.
    Returns the trims and, for each band, the extra spans' results.
    """
    trims, surveyed = survey(header, netlist, folder, bands, name=f"{name}_survey", chosen=chosen,
                             codes=survey_codes)
    nulls = predicted_nulls(surveyed, bands)
    middle = {band.ratio: band.hz for band in bands}
    levels = list(surveyed)
    for band in bands:
        band.hz = middle[band.ratio] * speed_at(levels, nulls[band.ratio])

    # A window is sized from the frequency at its own code, because the ring at
    # code 127 runs a third slower than at code 0 with fast devices and slow
    # passives, where a window sized at the predicted null once fell short.
    def at_code(band, code):
        return dataclasses.replace(band, hz=middle[band.ratio] * speed_at(levels, code))
    try:
        slope = survey_slope(surveyed)
    except NotFalling:
        # a DAC whose difference rises or stays flat gives no null to step
        # towards, and the logic then decides on the end codes it measures first
        slope = None
    order = band_order(bands, [trim.band for trim in surveyed])
    surveyed = {trim.band.ratio: dict(trim.differences) for trim in surveyed}

    # survey windows are short, so only confirming windows decide the code
    for trim in trims.values():
        trim.differences = {}
    if slope is None:
        end_codes(header, netlist, folder, bands, trims, name, at_code)
    else:
        stepped_codes(header, netlist, folder, order, trims, nulls, slope, rounds, name, at_code)
    write_steps(Path(folder) / f"{name}_steps.csv", trims.values(), surveyed)

    extras = {}
    if extra is not None:
        for band in bands:
            band.hz = at_code(band, trims[band.ratio].code).hz
            extras[band.ratio] = run_spans(header, netlist, folder, f"{name}_{band.ratio}",
                                           extra(band, trims[band.ratio].code), step_for(band.hz))
    return trims, extras


def stepped_codes(header, netlist, folder, order, trims, nulls, slope, rounds, name, at_code):
    """Each band's code, one code a transient in ORDER, each from the last by SLOPE (Hz a code).

    AT_CODE(band, code) gives the band with its frequency at that code.
    """
    # a transient for each code costs only its ring start over a code added to a
    # longer one, and lets every code follow from the last
    placed = {}
    for band in order:
        trim = trims[band.ratio]
        null = nulls[band.ratio]
        if placed:
            null = placed[min(placed, key=lambda coarse: (abs(coarse - band.coarse), coarse))]
        for attempt in range(rounds):
            code = next_code(null, trim.differences, slope)
            if code is None:
                break
            timed = at_code(band, code)
            results = run_spans(header, netlist, folder, f"{name}_confirm_{band.ratio}_{attempt}",
                                difference_spans(timed, [code]), step_for(timed.hz), start=CONFIRM_START)
            collect(results, trims)
            null = estimated_null(trim.differences, slope)
            if placed_code(trim.differences, slope) is not None:
                break
        found = placed_code(trim.differences, slope)
        if found is None:
            raise RuntimeError(f"trim not settled after {attempt + 1} transients in band {band.coarse} "
                               f"(null near code {null:.1f}): {trim.differences}")
        trim.code, trim.fail = found
        placed[band.coarse] = null


def end_codes(header, netlist, folder, bands, trims, name, at_code):
    """The logic's result from codes 0 and 127 of every band, where the survey found no falling difference."""
    for band in bands:
        spans = difference_spans(at_code(band, 0), [0]) + difference_spans(at_code(band, CODES - 1), [CODES - 1])
        results = run_spans(header, netlist, folder, f"{name}_ends_{band.ratio}", spans,
                            step_for(max(span.hz for span in spans)), start=CONFIRM_START)
        collect(results, trims)
        found = logic_code(trims[band.ratio].differences)
        if found is None:
            raise RuntimeError(f"band {band.coarse}: the surveyed difference does not fall with the code, yet the "
                               f"end codes change sign: {trims[band.ratio].differences}")
        trims[band.ratio].code, trims[band.ratio].fail = found


def write_steps(path, trims, surveyed):
    """Every measured difference, survey and confirming windows apart."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ratio", "coarse", "dac", "window", "f_upper_minus_lower_hz"])
        for trim in trims:
            for code, difference in sorted(surveyed.get(trim.band.ratio, {}).items()):
                writer.writerow([trim.band.ratio, trim.band.coarse, code, "survey", f"{difference:.1f}"])
            for code, difference in sorted(trim.differences.items()):
                writer.writerow([trim.band.ratio, trim.band.coarse, code, "confirm", f"{difference:.1f}"])


def is_difference(span):
    return isinstance(span.tag, tuple) and len(span.tag) == 3 and span.tag[2] in LEVELS
