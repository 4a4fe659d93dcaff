import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from measure import (  # noqa: E402
    NotSettled,
    band_overlaps,
    crossings,
    frequency,
    overlap_min_pct,
    peak_to_peak,
    phase_errors,
    phase_pairs,
    pushing,
    pushing_max,
    settled_index,
    tie_pp,
)

VDD = 1.8


def sine(f, phase, cycles, points=50, start=0.0):
    t = start + np.arange(int(cycles * points) + 1) / (f * points)
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * f * (t - start) + phase)


def trapezoid(period, delay, edge, high, cycles, step):
    """Clock from 0 V to HIGH with linear edges, sampled on a jittered grid."""
    rng = np.random.default_rng(7)
    t = np.arange(0.0, cycles * period, step)
    t[1:-1] += rng.uniform(-0.3, 0.3, t.size - 2) * step
    knots_t, knots_v = [0.0], [0.0]
    for index in range(cycles):
        start = index * period + delay
        knots_t += [start, start + edge, start + period / 2, start + period / 2 + edge]
        knots_v += [0.0, high, high, 0.0]
    return t, np.interp(t, knots_t, knots_v)


# crossings

def test_sine_crossings_sit_at_zero_phase():
    f = 650e6
    t, v = sine(f, phase=0.3, cycles=10)
    rises = crossings(t, v, 0.9, "rise")
    falls = crossings(t, v, 0.9, "fall")
    first_rise = (1 - 0.3 / (2 * np.pi)) / f
    expected_rises = first_rise + np.arange(rises.size) / f
    assert rises.size == 10
    assert np.allclose(rises, expected_rises, rtol=0, atol=1e-4 / f)
    expected_falls = first_rise - 0.5 / f + np.arange(falls.size) / f
    assert falls.size == 10
    assert np.allclose(falls, expected_falls, rtol=0, atol=1e-4 / f)


def test_trapezoid_crossings_are_exact_on_the_ramps():
    period, delay, edge = 1.6e-9, 0.2e-9, 0.1e-9
    t, v = trapezoid(period, delay, edge, VDD, cycles=5, step=10e-12)
    rises = crossings(t, v, 0.9, "rise")
    falls = crossings(t, v, 0.9, "fall")
    expected = delay + edge / 2 + period * np.arange(5)
    assert np.allclose(rises, expected, rtol=0, atol=1e-16)
    assert np.allclose(falls, expected + period / 2, rtol=0, atol=1e-16)


def test_crossings_level_matters():
    period, delay, edge = 1.6e-9, 0.2e-9, 0.1e-9
    t, v = trapezoid(period, delay, edge, VDD, cycles=2, step=10e-12)
    rises = crossings(t, v, 0.45, "rise")
    falls = crossings(t, v, 0.45, "fall")
    assert rises[0] == pytest.approx(delay + edge / 4, abs=1e-16)
    assert falls[0] == pytest.approx(delay + period / 2 + 3 * edge / 4, abs=1e-16)


def test_sample_on_the_level_counts_once_each_way():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
    assert crossings(t, v, 0.9, "rise").tolist() == [1.0]
    assert crossings(t, v, 0.9, "fall").tolist() == [3.0]


def test_no_crossing_gives_empty_array():
    t = np.linspace(0, 1e-9, 11)
    assert crossings(t, np.full(11, 1.8), 0.9).size == 0


@pytest.mark.parametrize(
    "t, v, edge",
    [
        ([0, 1, 2], [0, 1], "rise"),
        ([0, 1, 2], [0, np.nan, 2], "rise"),
        ([0, np.nan, 2], [0, 1, 2], "rise"),
        ([0, 2, 1], [0, 1, 2], "rise"),
        ([0, 1, 1], [0, 1, 2], "rise"),
        ([0], [0], "rise"),
        ([], [], "rise"),
        ([0, 1, 2], [0, 1, 2], "rising"),
        ([0, 1, 2], [0, 1, 2], "Fall"),
        ([[0, 1], [2, 3]], [[0, 1], [2, 3]], "rise"),
        (None, [0, 1, 2], "rise"),
        ([0, 1, 2], None, "rise"),
        (["0", "x", "2"], [0, 1, 2], "rise"),
    ],
)
def test_crossings_reject_garbage(t, v, edge):
    with pytest.raises(ValueError):
        crossings(t, v, 0.9, edge)


def test_crossings_reject_nan_level():
    t, v = sine(1e9, 0, 2)
    with pytest.raises(ValueError):
        crossings(t, v, np.nan)


# frequency

def test_frequency_of_a_sine():
    t, v = sine(650e6, phase=1.0, cycles=20)
    assert frequency(t, v, 0.9) == pytest.approx(650e6, rel=1e-6)


def test_frequency_of_a_trapezoid_with_uneven_duty():
    period = 1 / 576e6
    t, v = trapezoid(period, 0.1e-9, 0.15e-9, VDD, cycles=12, step=15e-12)
    assert frequency(t, v, 0.9) == pytest.approx(576e6, rel=1e-9)


def chirp(f_start, f_end, start_cycles, points=50, end_cycles=20):
    """Sine that runs START_CYCLES at F_START, then at F_END."""
    switch = start_cycles / f_start
    t = np.concatenate([
        np.arange(start_cycles * points) / (f_start * points),
        switch + np.arange(end_cycles * points + 1) / (f_end * points),
    ])
    phase = np.where(t < switch, f_start * t, start_cycles + f_end * (t - switch))
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * phase)


def test_frequency_skips_start_up_edges():
    t, v = chirp(400e6, 700e6, start_cycles=3)
    # the edge at t = 0 is not a crossing, so the start-up has edges at 1, 2 and 3 cycles
    assert frequency(t, v, 0.9, skip=2) == pytest.approx(700e6, rel=1e-6)
    edges = crossings(t, v, 0.9)
    expected = (edges.size - 1) / (edges[-1] - edges[0])
    assert frequency(t, v, 0.9) == pytest.approx(expected, rel=1e-12)
    assert frequency(t, v, 0.9) < 690e6


def test_frequency_uses_exactly_the_cycles_asked():
    t, v = chirp(500e6, 700e6, start_cycles=6)
    assert frequency(t, v, 0.9, cycles=5) == pytest.approx(500e6, rel=1e-6)
    assert frequency(t, v, 0.9, skip=1, cycles=4) == pytest.approx(500e6, rel=1e-6)
    mixed = 7 / (6 / 500e6 + 2 / 700e6 - 1 / 500e6)
    assert frequency(t, v, 0.9, cycles=7) == pytest.approx(mixed, rel=1e-6)


@pytest.mark.parametrize(
    "skip, cycles",
    [(0, 20), (19, None), (-1, None), (1.5, None), (0, 0), (0, 2.0), (True, None)],
)
def test_frequency_rejects_too_few_edges_and_bad_counts(skip, cycles):
    t, v = sine(650e6, phase=1.0, cycles=20)
    assert crossings(t, v, 0.9).size == 20
    with pytest.raises(ValueError):
        frequency(t, v, 0.9, skip=skip, cycles=cycles)


def test_frequency_of_a_flat_line_fails():
    t = np.linspace(0, 10e-9, 501)
    with pytest.raises(ValueError):
        frequency(t, np.zeros_like(t), 0.9)


# phase errors

T_REF = 1 / 48e6


def test_phase_error_sign_follows_the_divider():
    reference = 1e-6 + T_REF * np.arange(8)
    offsets = np.array([2e-9, -3e-9, 0.5e-9, -0.1e-9, 4e-9, 0.0, -1e-9, 1e-12])
    errors = phase_errors(reference, reference + offsets)
    assert np.allclose(errors, offsets, rtol=0, atol=1e-18)
    assert errors[0] > 0 and errors[1] < 0


def test_phase_error_takes_the_nearest_divider_edge():
    reference = T_REF * np.arange(6)
    divider = np.array([reference[1] - 1e-9, reference[1] + 3e-9, reference[3] + 0.6 * T_REF])
    times, errors = phase_pairs(reference, divider)
    assert times.tolist() == [reference[1], reference[4]]
    assert errors[0] == pytest.approx(-1e-9, abs=1e-18)
    assert errors[1] == pytest.approx(-0.4 * T_REF, abs=1e-18)


def test_phase_error_leaves_far_edges_unpaired():
    reference = T_REF * np.arange(6)
    divider = np.array([reference[2] + 0.49 * T_REF, reference[5] + 5e-9])
    times, errors = phase_pairs(reference, divider)
    assert times.tolist() == [reference[2], reference[5]]
    assert errors == pytest.approx([0.49 * T_REF, 5e-9], abs=1e-18)


@pytest.mark.parametrize(
    "reference, divider",
    [
        ([0.0, T_REF, 2 * T_REF], [10 * T_REF]),
        ([0.0, T_REF, 2 * T_REF], []),
        ([0.0, 2 * T_REF, T_REF], [0.0]),
        ([0.0, T_REF, T_REF], [0.0]),
        ([0.0], [0.0]),
        ([0.0, T_REF, 2 * T_REF], [T_REF, 0.0]),
        ([0.0, np.nan, 2 * T_REF], [0.0]),
        ([0.0, T_REF, 2 * T_REF], [np.nan]),
        (None, [0.0]),
    ],
)
def test_phase_errors_reject_garbage(reference, divider):
    with pytest.raises(ValueError):
        phase_errors(reference, divider)


# settling

def test_settled_index_after_last_excursion():
    assert settled_index([5, -4, 3, -2, 0.5, -0.4, 0.3, 0.2], 1.0) == 4
    assert settled_index([5, 0.5, -0.4, 2, 0.3, 0.2], 1.0) == 4


def test_settled_index_counts_negative_excursions():
    assert settled_index([0.5, -3.0, 0.2, -0.1], 1.0) == 2
    assert settled_index([0.5, 3.0, 0.2, -0.1], 1.0) == 2


def test_settled_from_the_start_is_index_zero():
    index = settled_index([0.1, -0.2, 0.3], 0.5)
    assert index == 0 and index is not None


def test_band_edge_counts_as_settled():
    assert settled_index([2.0, 1.0, -1.0], 1.0) == 1


def test_never_settled_raises():
    with pytest.raises(NotSettled):
        settled_index([0.1, 0.2, 3.0], 1.0)
    with pytest.raises(NotSettled):
        settled_index([5.0, 0.2, 0.1], 1.0, hold=3)
    assert settled_index([5.0, 0.2, 0.1], 1.0, hold=2) == 1


@pytest.mark.parametrize(
    "errors, band",
    [([], 1.0), ([0.1, np.nan], 1.0), ([0.1], 0.0), ([0.1], -1.0), ([0.1], np.nan), (None, 1.0)],
)
def test_settled_index_rejects_garbage(errors, band):
    with pytest.raises(ValueError):
        settled_index(errors, band)


# peak to peak

def test_peak_to_peak():
    assert peak_to_peak([3.0, -1.0, 2.0]) == 4.0
    assert peak_to_peak([-1.0, 3.0]) == 4.0
    assert peak_to_peak([3.0, -1.0]) == 4.0
    assert peak_to_peak([2.5]) == 0.0


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [1.0, np.inf], None])
def test_peak_to_peak_rejects_garbage(values):
    with pytest.raises(ValueError):
        peak_to_peak(values)


# band overlap

def test_overlap_worst_pair_first():
    # spans 60, 50, 80 MHz
    low = [740e6, 700e6, 640e6]
    high = [800e6, 750e6, 720e6]
    assert band_overlaps(low, high) == pytest.approx([20.0, 40.0])
    assert overlap_min_pct(low, high) == pytest.approx(20.0)


def test_overlap_worst_pair_last():
    # spans 60, 70, 50 MHz
    low = [740e6, 690e6, 650e6]
    high = [800e6, 760e6, 700e6]
    assert band_overlaps(low, high) == pytest.approx([100 * 20 / 60, 20.0])
    assert overlap_min_pct(low, high) == pytest.approx(20.0)
    assert int(np.argmin(band_overlaps(low, high))) == 1


def test_overlap_gap_is_negative():
    assert overlap_min_pct([740e6, 680e6], [800e6, 730e6]) == pytest.approx(-20.0)


@pytest.mark.parametrize(
    "low, high",
    [
        ([800e6, 750e6], [740e6, 700e6]),
        ([740e6, 700e6], [740e6, 750e6]),
        ([740e6, 700e6], [800e6, 700e6]),
        ([700e6, 740e6], [750e6, 800e6]),
        ([740e6, 700e6], [800e6, 820e6]),
        ([740e6, 750e6], [800e6, 790e6]),
        ([740e6, 740e6], [800e6, 790e6]),
        ([740e6, 700e6], [800e6, 800e6]),
        ([740e6], [800e6]),
        ([740e6, 700e6], [800e6]),
        ([740e6, np.nan], [800e6, 750e6]),
        ([-740e6, -800e6], [800e6, 750e6]),
        (None, [800e6, 750e6]),
    ],
)
def test_overlap_rejects_bad_bands(low, high):
    with pytest.raises(ValueError):
        overlap_min_pct(low, high)


# pushing

def test_pushing_by_hand():
    volts = [1.75, 1.80, 1.85]
    result = pushing(volts, [640e6, 650e6, 655e6], VDD)
    assert result == pytest.approx([(10 / 645) / (0.05 / 1.8), (5 / 652.5) / (0.05 / 1.8)])


def test_pushing_of_a_linear_ring():
    volts = np.linspace(1.75, 1.85, 11)
    freqs = 650e6 * (1 + 0.15 * (volts - VDD) / VDD)
    assert np.all(np.abs(pushing(volts, freqs, VDD) - 0.15) < 0.15 * 0.01)


def test_pushing_sign_follows_frequency():
    result = pushing([1.75, 1.85], [655e6, 645e6], VDD)
    assert result[0] == pytest.approx(-(10 / 650) / (0.1 / 1.8))


def test_pushing_max_takes_the_largest_magnitude():
    volts = [1.75, 1.80, 1.85]
    expected = (10 / 645) / (0.05 / 1.8)
    assert pushing_max(volts, [640e6, 650e6, 645e6], VDD) == pytest.approx(expected)
    assert pushing_max(volts, [650e6, 640e6, 645e6], VDD) == pytest.approx(expected)
    assert pushing_max(volts, [645e6, 650e6, 640e6], VDD) == pytest.approx(expected)
    assert pushing_max(volts, [645e6, 640e6, 650e6], VDD) == pytest.approx(expected)


@pytest.mark.parametrize(
    "volts, freqs, nominal",
    [
        ([1.85, 1.80, 1.75], [640e6, 650e6, 655e6], VDD),
        ([1.75, 1.80, 1.80], [640e6, 650e6, 655e6], VDD),
        ([1.75, 1.85, 1.80], [640e6, 650e6, 655e6], VDD),
        ([1.75, 1.80], [640e6, 650e6, 655e6], VDD),
        ([1.80], [650e6], VDD),
        ([1.75, 1.80], [640e6, np.nan], VDD),
        ([1.75, 1.80], [-640e6, 650e6], VDD),
        ([1.75, 1.80], [640e6, 650e6], 0.0),
        ([1.75, 1.80], [640e6, 650e6], np.nan),
        ([1.75, 1.80], None, VDD),
    ],
)
def test_pushing_rejects_garbage(volts, freqs, nominal):
    with pytest.raises(ValueError):
        pushing(volts, freqs, nominal)
    with pytest.raises(ValueError):
        pushing_max(volts, freqs, nominal)


# tie

def jittered_edges(period, amplitude, start=5e-6, edges=257, cycle=64):
    number = np.arange(edges)
    middle = (edges - 1) / 2
    return start + number * period + amplitude * np.cos(2 * np.pi * (number - middle) / cycle)


def test_tie_of_sinusoidal_jitter_is_twice_the_amplitude():
    edges = jittered_edges(1 / 650e6, 20e-12)
    assert tie_pp(edges) == pytest.approx(40e-12, rel=1e-4)


def test_tie_removes_the_mean_frequency():
    edges = jittered_edges(1 / 650e6 * (1 + 1e-3), 20e-12)
    assert tie_pp(edges) == pytest.approx(40e-12, rel=1e-4)


def test_tie_against_a_given_period():
    period = 1 / 650e6
    edges = jittered_edges(period * (1 + 1e-4), 20e-12)
    assert tie_pp(edges, period=period * (1 + 1e-4)) == pytest.approx(40e-12, rel=1e-4)
    drift = 256 * period * 1e-4
    assert tie_pp(edges, period=period) == pytest.approx(drift + 40e-12, rel=0.1)


def test_tie_of_a_clean_clock_is_zero():
    edges = 1e-6 + np.arange(100) / 650e6
    assert tie_pp(edges) < 1e-18


@pytest.mark.parametrize(
    "edges, period",
    [
        (np.delete(1e-6 + np.arange(50) / 650e6, 20), None),
        (np.insert(1e-6 + np.arange(50) / 650e6, 20, 1e-6 + 19.5 / 650e6), None),
        (np.delete(1e-6 + np.arange(50) / 650e6, 20), 1 / 650e6),
        (1e-6 + np.arange(50)[::-1] / 650e6, None),
        ([0.0, 1e-9], None),
        ([0.0], 1e-9),
        (1e-6 + np.arange(50) / 650e6, 0.0),
        (1e-6 + np.arange(50) / 650e6, 2 / 650e6),
        ([0.0, np.nan, 2e-9], None),
        (None, None),
    ],
)
def test_tie_rejects_garbage(edges, period):
    with pytest.raises(ValueError):
        tie_pp(edges, period)
