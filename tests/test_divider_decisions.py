import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import divider  # noqa: E402
from divider import any_failed, divides, highest_working, margin, sessions, transitions  # noqa: E402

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


# sweep sessions

def test_sessions_cut_in_ascending_order():
    assert sessions([0.8e9, 0.4e9, 1.0e9, 0.6e9, 1.2e9], 2) == [[0.4e9, 0.6e9], [0.8e9, 1.0e9], [1.2e9]]


@pytest.mark.parametrize("sweep, runs", [([], 2), ([0.4e9], 0)])
def test_bad_sessions_raise(sweep, runs):
    with pytest.raises(ValueError):
        sessions(sweep, runs)


def test_sweep_steps_are_fine_above_1_ghz():
    sweep = np.array(divider.SWEEP)
    assert np.all(np.diff(sweep) > 0)
    upper = sweep[sweep >= 1e9]
    assert np.all(np.diff(upper) <= 50e6)


def test_any_failed():
    assert not any_failed(results({12: 2e9, 15: 2e9}))
    assert any_failed(results({12: 2e9, 15: 1.0e9}))
    assert any_failed(results({12: 0.5e9, 15: 2e9}))


def test_sweep_stops_after_the_session_with_the_first_failure(monkeypatch):
    sweep = tuple(np.arange(1, 11) * 0.2e9)
    run = []

    def session(args, supply, frequencies, name):
        run.append(name)
        return {frequency: {ratio: frequency < 1.1e9 for ratio in RATIOS} for frequency in frequencies}

    monkeypatch.setattr(divider, "sweep_session", session)
    monkeypatch.setattr(divider, "SESSION_RUNS", 3)
    swept = divider.sweep_run(None, 1.8, sweep)
    assert len(run) == 2
    assert sorted(swept) == list(sweep[:6])
    assert min(highest_working(swept, sweep, RATIOS).values()) == 1.0e9


# margin against the fastest band

def test_margin_known_answer():
    assert margin(1500, 1250) == pytest.approx(1.2)
    assert margin(1250, 1500) == pytest.approx(1 / 1.2)


@pytest.mark.parametrize("highest, fmax", [(1500, 0), (1500, -1250), (1500, np.nan), (0, 1250), (np.inf, 1250)])
def test_bad_margin_inputs_raise(highest, fmax):
    with pytest.raises(ValueError):
        margin(highest, fmax)


# clock edges behind the buffer

SUPPLY = 1.8


def trapezoid(start, rise=100e-12, fall=50e-12, period=1e-9, cycles=6, step=1e-12):
    """A clock that rises in RISE and falls in FALL, sampled from time START on."""
    time = start + np.arange(int(cycles * period / step)) * step
    phase = np.mod(time, period)
    wave = np.interp(phase, [0, rise, period / 2, period / 2 + fall, period], [0, SUPPLY, SUPPLY, 0, 0])
    return time, wave


def test_transitions_known_answer():
    time, wave = trapezoid(0.0)
    assert np.allclose(transitions(time, wave, SUPPLY, "rise"), 60e-12, atol=2e-12)
    assert np.allclose(transitions(time, wave, SUPPLY, "fall"), 30e-12, atol=2e-12)


@pytest.mark.parametrize("start", [50e-12, 530e-12])
def test_window_opening_inside_an_edge(start):
    time, wave = trapezoid(start)
    assert np.allclose(transitions(time, wave, SUPPLY, "rise"), 60e-12, atol=2e-12)
    assert np.allclose(transitions(time, wave, SUPPLY, "fall"), 30e-12, atol=2e-12)


def test_edge_that_turns_back_is_left_out():
    time, wave = trapezoid(0.0)
    runt = (time >= 3.0e-9) & (time < 3.6e-9)
    wave[runt] = np.minimum(wave[runt], 0.5 * SUPPLY)
    rises = transitions(time, wave, SUPPLY, "rise")
    assert rises.size == 5
    assert np.allclose(rises, 60e-12, atol=2e-12)


@pytest.mark.parametrize("wave", [np.zeros(100), np.full(100, np.nan)])
def test_clock_without_edges_raises(wave):
    with pytest.raises(ValueError):
        transitions(np.arange(100) * 1e-12, wave, SUPPLY, "rise")
