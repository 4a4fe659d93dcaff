import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

from divider import divides, highest_working  # noqa: E402

FREQUENCY = 1e9
SWEEP = (0.4e9, 0.6e9, 0.8e9, 1.0e9)
RATIOS = (12, 15)


def edges_every(ratio, count=6, start=3e-9):
    return start + np.arange(count) * ratio / FREQUENCY


def results(first_failure):
    """Sweep results in which each ratio fails from its given frequency upwards."""
    return {frequency: {ratio: frequency < first_failure[ratio] for ratio in RATIOS} for frequency in SWEEP}


# count check

def test_exact_ratio_divides():
    assert divides(edges_every(13), FREQUENCY, 13)


def test_neighbouring_ratio_is_rejected():
    assert not divides(edges_every(13), FREQUENCY, 12)
    assert not divides(edges_every(13), FREQUENCY, 14)


def test_frequency_scales_the_count():
    assert not divides(edges_every(13), 2 * FREQUENCY, 13)
    assert divides(edges_every(13), 2 * FREQUENCY, 26)


@pytest.mark.parametrize("index", [2, 3, 5])
def test_one_wrong_period_fails(index):
    edges = edges_every(14)
    edges[index:] += 1 / FREQUENCY
    assert not divides(edges, FREQUENCY, 14)


def test_first_period_is_ignored():
    edges = np.concatenate([[1e-9], edges_every(15, count=3, start=4e-9)])
    assert divides(edges, FREQUENCY, 15)
    edges[0] = 2e-9
    assert divides(edges, FREQUENCY, 15)


def test_stalled_divider_fails_without_error():
    assert divides(edges_every(12, count=4), FREQUENCY, 12)
    assert not divides(edges_every(12, count=3), FREQUENCY, 12)
    assert not divides([], FREQUENCY, 12)


@pytest.mark.parametrize("edges", [
    [1e-9, np.nan, 3e-9, 4e-9, 5e-9],
    [1e-9, 3e-9, 2e-9, 4e-9, 5e-9],
    [[1e-9, 2e-9], [3e-9, 4e-9]],
])
def test_garbled_edges_raise(edges):
    with pytest.raises(ValueError):
        divides(edges, FREQUENCY, 12)


@pytest.mark.parametrize("frequency", [0.0, -1e9, np.nan])
def test_bad_frequency_raises(frequency):
    with pytest.raises(ValueError):
        divides(edges_every(12), frequency, 12)


# fmax per ratio

def test_each_ratio_gets_its_own_highest():
    highest = highest_working(results({12: 0.8e9, 15: 1.1e9}), SWEEP, RATIOS)
    assert highest == {12: 0.6e9, 15: 1.0e9}


def test_worst_ratio_in_either_order():
    first = highest_working(results({12: 0.8e9, 15: 1.1e9}), SWEEP, RATIOS)
    second = highest_working(results({12: 1.1e9, 15: 0.8e9}), SWEEP, RATIOS)
    assert min(first.values()) == min(second.values()) == 0.6e9
    assert first[12] == second[15] == 0.6e9


def test_pass_above_a_failure_does_not_count():
    swept = results({12: 2e9, 15: 2e9})
    swept[0.6e9][12] = False
    assert highest_working(swept, SWEEP, RATIOS)[12] == 0.4e9


def test_missing_point_ends_the_sweep():
    swept = results({12: 2e9, 15: 2e9})
    del swept[0.8e9]
    assert highest_working(swept, SWEEP, RATIOS) == {12: 0.6e9, 15: 0.6e9}


def test_failure_at_the_lowest_point_raises():
    with pytest.raises(ValueError):
        highest_working(results({12: 0.3e9, 15: 2e9}), SWEEP, RATIOS)


def test_empty_results_raise():
    with pytest.raises(ValueError):
        highest_working({}, SWEEP, RATIOS)
