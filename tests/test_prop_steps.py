import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import prop  # noqa: E402

HEADER = "* ss\n.param MC_MM_SWITCH=0\n.temp 125\n.param vdd=1.71\n"


def test_header_fields_give_corner_and_supply():
    assert prop.header_fields(HEADER) == ("ss", 1.71)
    assert prop.header_fields("* tt sample 3\n.param vdd=1.8\n") == ("tt_sample_3", 1.8)


@pytest.mark.parametrize("text", ["", ".param vdd=1.8\n", "* tt\n.temp 27\n", "* tt\n.param vdd=1.8\n.param vdd=1.9\n",
                                  "* tt sample\n.param vdd=1.8\n", "* tt run 2\n.param vdd=1.8\n"])
def test_header_fields_refuse_a_header_without_name_or_one_supply(text):
    with pytest.raises(ValueError):
        prop.header_fields(text)


def survey_of(period_at_0=1.0e-9, period_step=0.1e-9, bands=prop.SURVEY_BANDS):
    return list(bands), [1 / (period_at_0 + period_step * band) for band in bands]


def test_nearest_bands_interpolate_the_period_between_surveyed_codes():
    # periods 1.0 ns + 0.1 ns a code: 576 MHz is 1.736 ns (code 7.36), 720 MHz is 1.389 ns (code 3.89)
    bands, hz = survey_of()
    chosen, predicted = prop.nearest_bands(bands, hz)
    assert chosen == {12: 7, 13: 6, 14: 5, 15: 4}
    assert predicted[7] == pytest.approx(1 / 1.7e-9)


def test_nearest_bands_pick_the_nearer_of_two_unequal_neighbours_either_side():
    # 672 MHz is 1.488 ns: code 4.88 with 0.1 ns a code, so 5 is nearer than 4
    bands, hz = survey_of()
    assert prop.nearest_bands(bands, hz, (14,))[0] == {14: 5}
    # with 1.05 ns at code 0 it is code 4.38, so 4 is nearer than 5
    bands, hz = survey_of(period_at_0=1.05e-9)
    assert prop.nearest_bands(bands, hz, (14,))[0] == {14: 4}


@pytest.mark.parametrize("bands, hz", [
    ([0, 2], [800e6]),
    ([2, 0], [800e6, 900e6]),
    ([0, 2], [800e6, 900e6]),
    ([0, 2], [800e6, float("nan")]),
    ([0, 40], [800e6, 500e6]),
    ([0, 2], [800e6, 750e6]),
])
def test_nearest_bands_refuse_garbled_surveys_or_a_target_outside_them(bands, hz):
    with pytest.raises(ValueError):
        prop.nearest_bands(bands, hz)


def test_record_starts_and_ends_high_with_pairs_of_low_segments():
    assert prop.record(3, 1) == [1, 0, 1, 0, 1, 0, 1]
    assert prop.record(2, 3) == [1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1]


def test_slow_fractions_share_intervals_between_low_spans():
    edges = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert prop.slow_fractions(edges, [(0.5, 2.25), (3.0, 3.5)]) == pytest.approx([0.5, 1.0, 0.25, 0.5])
    assert prop.slow_fractions(edges, []) == pytest.approx([0.0] * 4)
    with pytest.raises(ValueError):
        prop.slow_fractions(edges, [(1.0, 3.0), (2.0, 2.5)])
    with pytest.raises(ValueError):
        prop.slow_fractions(edges, [(2.0, 2.0)])
    with pytest.raises(ValueError):
        prop.slow_fractions([0.0, 2.0, 1.0], [(0.5, 1.5)])


def toggled_ring(step_ppm=100.0, frequency=672e6, drift=(3e-4, -2e-4, 1e-4), duty=0.46, pairs=3,
                 segment=3 / 48e6, start=50e-9, noise=0.0, seed=3):
    """Crossings of a ring whose period drifts as a cubic in time and lengthens by the
    step while pb is low, with pb low in every other segment."""
    lows = [(start + segment * (2 * index + 1), start + segment * (2 * index + 2)) for index in range(pairs)]
    stop = start + segment * (2 * pairs + 1)
    extra = step_ppm * 1e-6 / (1 - step_ppm * 0.5e-6)
    time, crossings = start, []
    while time < stop:
        share = (time - start) / (stop - start)
        half = 0.5 / frequency * (1 + sum(c * share ** (power + 1) for power, c in enumerate(drift)))
        low = any(begin <= time < end for begin, end in lows)
        crossings.append(time)
        time += half * (1 + extra) if low else half
    crossings = np.array(crossings) + noise * np.random.default_rng(seed).standard_normal(len(crossings))
    rises, falls = crossings[0::2], crossings[1::2] + (duty - 0.5) / frequency
    return rises, falls, lows


def test_fit_step_recovers_the_step_and_fast_frequency_under_drift():
    for step in (40.0, 400.0):
        rises, falls, lows = toggled_ring(step)
        ppm, fast, error = prop.fit_step(rises, falls, lows)
        assert ppm == pytest.approx(step, rel=0.01)
        assert error < 0.01 * step
        assert fast == pytest.approx(672e6 / (1 + 3e-4 / 2 - 2e-4 / 4 + 1e-4 / 8), rel=2e-4)


def test_fit_step_tells_a_factor_of_two_and_gives_the_error_of_crossing_noise():
    found = []
    for seed in range(8):
        rises, falls, lows = toggled_ring(40.0, noise=0.2e-12, seed=seed)
        found.append(prop.fit_step(rises, falls, lows))
    steps, errors = np.array([ppm for ppm, _, _ in found]), np.array([error for _, _, error in found])
    assert steps.mean() == pytest.approx(40.0, abs=1.0)
    assert 0.3 < errors.mean() < 1.5
    assert steps.std() < 2 * errors.mean()
    rises, falls, lows = toggled_ring(80.0, noise=0.2e-12)
    assert prop.fit_step(rises, falls, lows)[0] == pytest.approx(80.0, abs=2.0)


def test_fit_step_refuses_a_ring_that_runs_faster_with_pb_low():
    rises, falls, lows = toggled_ring(-50.0)
    with pytest.raises(ValueError):
        prop.fit_step(rises, falls, lows)


@pytest.mark.parametrize("change", [
    lambda rises, falls, lows: (rises, falls, []),
    lambda rises, falls, lows: (rises[:4], falls[:4], lows),
    lambda rises, falls, lows: (rises, np.delete(falls, 40), lows),
    lambda rises, falls, lows: (rises[::-1], falls, lows),
    lambda rises, falls, lows: (rises, falls, [(0.0, 1.0)]),
])
def test_fit_step_refuses_missing_or_garbled_crossings(change):
    with pytest.raises(ValueError):
        prop.fit_step(*change(*toggled_ring()))
