"""Measurements on simulated waveforms and sweeps, shared by the testbenches.

Every function raises ValueError on input it cannot measure, so a testbench that
gets a short, empty or garbled waveform stops instead of printing a figure.
"""

import numpy as np

EDGES = ("rise", "fall")


class NotSettled(ValueError):
    pass


def series(name, values, length=1):
    """VALUES as a finite 1-D float array of at least LENGTH entries."""
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} is not one-dimensional (shape {array.shape})")
    if array.size < length:
        raise ValueError(f"{name} has {array.size} values, at least {length} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def increasing(name, values, length=1):
    array = series(name, values, length)
    steps = np.diff(array)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise ValueError(
            f"{name} does not increase at index {index + 1} "
            f"({array[index]!r} then {array[index + 1]!r})"
        )
    return array


def count(name, value, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if value < minimum:
        raise ValueError(f"{name} is {value}, at least {minimum} needed")
    return int(value)


def crossings(t, v, level, edge="rise"):
    """Times at which V crosses LEVEL upward (rise) or downward (fall).

    A sample exactly at LEVEL counts as above it, so rises and falls alternate.
    The time is interpolated linearly between the two samples around the crossing.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    time = increasing("time", t, 2)
    wave = series("waveform", v, 2)
    if wave.size != time.size:
        raise ValueError(f"{time.size} time points but {wave.size} waveform values")
    level = float(level)
    if not np.isfinite(level):
        raise ValueError(f"crossing level {level} is not finite")

    above = wave >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(t, v, level, skip=0, cycles=None):
    """Mean frequency in Hz from the rising crossings of LEVEL.

    The first SKIP rising edges are dropped as start-up. The mean is taken over
    every whole cycle between the first and last remaining edge, or over exactly
    CYCLES cycles from the first remaining edge.
    """
    skip = count("skip", skip, 0)
    edges = crossings(t, v, level, "rise")[skip:]
    if cycles is None:
        if edges.size < 2:
            raise ValueError(f"{edges.size} rising edges after skipping {skip}, 2 needed")
        cycles = edges.size - 1
    else:
        cycles = count("cycles", cycles, 1)
        if edges.size < cycles + 1:
            raise ValueError(
                f"{edges.size} rising edges after skipping {skip}, {cycles + 1} needed"
            )
    return cycles / (edges[cycles] - edges[0])


def phase_pairs(ref_edges, div_edges):
    """Reference edges that have a divider edge within half a period, and its offset.

    The reference period is the median interval of REF_EDGES. Returns the paired
    reference times and the offsets t_div - t_ref, positive when the divider lags.
    """
    reference = increasing("reference edges", ref_edges, 2)
    divider = increasing("divider edges", div_edges, 1)
    half_period = 0.5 * float(np.median(np.diff(reference)))

    after = np.searchsorted(divider, reference)
    before = np.clip(after - 1, 0, divider.size - 1)
    after = np.clip(after, 0, divider.size - 1)
    late = divider[after] - reference
    early = divider[before] - reference
    offset = np.where(np.abs(early) <= np.abs(late), early, late)

    paired = np.abs(offset) < half_period
    if not np.any(paired):
        raise ValueError("no divider edge lies within half a reference period of any reference edge")
    return reference[paired], offset[paired]


def phase_errors(ref_edges, div_edges):
    """Signed phase error t_div - t_ref of every paired reference edge, in seconds."""
    return phase_pairs(ref_edges, div_edges)[1]


def settled_index(errors, band, hold=1):
    """First index from which every |error| stays within BAND to the end.

    The settled stretch must hold at least HOLD values. A run that never settles
    raises NotSettled (a ValueError), so the caller cannot mistake it for index 0.
    """
    values = series("errors", errors, 1)
    band = float(band)
    if not np.isfinite(band) or band <= 0:
        raise ValueError(f"band must be positive and finite, not {band}")
    hold = count("hold", hold, 1)

    outside = np.flatnonzero(np.abs(values) > band)
    index = int(outside[-1]) + 1 if outside.size else 0
    if values.size - index < hold:
        raise NotSettled(
            f"{values.size - index} of {values.size} values settled within {band}, {hold} needed"
        )
    return index


def peak_to_peak(values):
    array = series("values", values, 1)
    return float(array.max() - array.min())


def band_overlaps(f_fine_min, f_fine_max):
    """Overlap of coarse bands k and k+1 in percent of the narrower fine span.

    F_FINE_MIN and F_FINE_MAX are indexed by coarse code and hold each band's
    frequency at fine code 255 and at fine code 0. A higher coarse code must give
    a lower band. Entry k is (f_fine_max[k+1] - f_fine_min[k]) / narrower span,
    negative where the bands leave a gap.
    """
    low = series("f_fine_min", f_fine_min, 2)
    high = series("f_fine_max", f_fine_max, 2)
    if low.size != high.size:
        raise ValueError(f"{low.size} band minima but {high.size} band maxima")
    if np.any(low <= 0):
        raise ValueError("band frequencies must be positive")

    span = high - low
    if np.any(span <= 0):
        code = int(np.argmax(span <= 0))
        raise ValueError(f"coarse band {code} has fine span {span[code]!r}, not positive")
    for name, ends in (("lowest", low), ("highest", high)):
        rising = np.diff(ends) >= 0
        if np.any(rising):
            code = int(np.argmax(rising))
            raise ValueError(
                f"{name} frequency does not fall from coarse code {code} to {code + 1}"
            )

    overlap = high[1:] - low[:-1]
    return 100.0 * overlap / np.minimum(span[:-1], span[1:])


def overlap_min_pct(f_fine_min, f_fine_max):
    """Smallest adjacent-band overlap in percent; see band_overlaps for the worst pair."""
    return float(band_overlaps(f_fine_min, f_fine_max).min())


def pushing(volts, freqs, nominal):
    """Normalised pushing (df/f)/(dV/V) between neighbouring points of a supply sweep.

    f is the mean of each pair and V is NOMINAL. Entry i belongs to the interval
    from volts[i] to volts[i+1].
    """
    supply = increasing("volts", volts, 2)
    frequencies = series("freqs", freqs, 2)
    if frequencies.size != supply.size:
        raise ValueError(f"{supply.size} supply points but {frequencies.size} frequencies")
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    nominal = float(nominal)
    if not np.isfinite(nominal) or nominal <= 0:
        raise ValueError(f"nominal supply must be positive and finite, not {nominal}")

    mean = 0.5 * (frequencies[1:] + frequencies[:-1])
    return (np.diff(frequencies) / mean) / (np.diff(supply) / nominal)


def pushing_max(volts, freqs, nominal):
    return float(np.abs(pushing(volts, freqs, nominal)).max())


def tie_pp(edges, period=None):
    """Peak-to-peak time-interval error of consecutive clock edges, in seconds.

    The ideal clock is the least-squares line through the edges, so the mean
    frequency is removed. With PERIOD given, only the line's offset is fitted.
    An interval more than a quarter period from the ideal one means an edge was
    missed or doubled, and raises.
    """
    times = increasing("edges", edges, 3 if period is None else 2)
    times = times - times[0]
    number = np.arange(times.size, dtype=float)

    if period is None:
        centred = number - number.mean()
        period = float(np.dot(centred, times - times.mean()) / np.dot(centred, centred))
    else:
        period = float(period)
        if not np.isfinite(period) or period <= 0:
            raise ValueError(f"period must be positive and finite, not {period}")

    intervals = np.diff(times)
    wrong = np.abs(intervals - period) > 0.25 * period
    if np.any(wrong):
        index = int(np.argmax(wrong))
        raise ValueError(
            f"interval {index} is {intervals[index]!r} against a period of {period!r}; "
            "an edge is missing or extra"
        )

    error = times - number * period
    return float(error.max() - error.min())
