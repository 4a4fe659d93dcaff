import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import prop  # noqa: E402

HEADER = "* ss\n.param MC_MM_SWITCH=0\n.temp 125\n.param vdd=1.71\n"


def test_header_fields_give_corner_and_supply():
    assert prop.header_fields(HEADER) == ("ss", 1.71)


@pytest.mark.parametrize("text", ["", ".param vdd=1.8\n", "* tt\n.temp 27\n", "* tt\n.param vdd=1.8\n.param vdd=1.9\n"])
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


def test_sequence_puts_every_slow_window_between_fast_ones():
    order = prop.sequence((1, 2, 4, 7), repeats=2)
    kinds = [kind for kind, _, _ in order]
    assert kinds == ["wait", "fast"] + ["slow", "fast"] * 8
    assert [setting for kind, setting, _ in order if kind == "slow"] == [1, 2, 4, 7] * 2
    assert all(pb == (kind != "slow") for kind, _, pb in order)


def windows_with_drift(order, steps, drift=(700e6, 2e13, -4e19)):
    """Window frequencies and times of a ring whose fast state drifts as a quadratic in time."""
    times = 100e-9 + 60e-9 * np.arange(len(order))
    fast = np.polyval(drift[::-1], times)
    hz = [f if kind != "slow" else f * (1 - steps[setting]) for f, (kind, setting, _) in zip(fast, order)]
    return hz, times, fast


def test_unit_steps_remove_a_quadratic_drift_of_the_fast_state():
    order = prop.sequence((1, 2, 4, 7))
    steps = {1: 80e-6, 2: 160e-6, 4: 320e-6, 7: 560e-6}
    hz, times, fast = windows_with_drift(order, steps)
    found = prop.unit_steps(order, hz, times)
    for setting, step in steps.items():
        ppm, _, repeat = found[setting]
        assert ppm == pytest.approx(1e6 * step / (1 - step / 2), rel=1e-6)
        assert repeat == pytest.approx(0.0, abs=1e-3)
    first, second = [index for index, (kind, setting, _) in enumerate(order) if kind == "slow" and setting == 1]
    assert found[1][1] == pytest.approx((fast[first] + fast[second]) / 2, rel=1e-9)


def test_unit_steps_average_the_repeats_and_give_their_difference():
    order = prop.sequence((1, 2), repeats=2)
    hz, times, _ = windows_with_drift(order, {1: 80e-6, 2: 160e-6})
    later = [index for index, (kind, setting, _) in enumerate(order) if kind == "slow" and setting == 1][1]
    hz[later] = hz[later] * (1 - 4e-6)
    ppm, _, repeat = prop.unit_steps(order, hz, times)[1]
    assert ppm == pytest.approx(82.0, abs=0.05)
    assert repeat == pytest.approx(4.0, abs=0.05)


def test_unit_steps_refuse_a_slow_window_that_runs_fast():
    order = prop.sequence((1, 2), repeats=1)
    hz, times, _ = windows_with_drift(order, {1: 80e-6, 2: -10e-6})
    with pytest.raises(ValueError):
        prop.unit_steps(order, hz, times)


@pytest.mark.parametrize("change", [
    lambda hz, times: (hz[:-1], times),
    lambda hz, times: (hz, times[:-1]),
    lambda hz, times: (hz[:4] + [float("nan")] + hz[5:], times),
    lambda hz, times: (hz[:4] + [0.0] + hz[5:], times),
    lambda hz, times: (hz, times[::-1]),
])
def test_unit_steps_refuse_garbled_windows(change):
    order = prop.sequence((1, 2), repeats=2)
    hz, times, _ = windows_with_drift(order, {1: 80e-6, 2: 160e-6})
    with pytest.raises(ValueError):
        prop.unit_steps(order, *change(list(hz), times))


def test_unit_steps_refuse_an_order_without_fast_neighbours():
    order = [("fast", 1, 1), ("fast", 1, 1), ("slow", 1, 0), ("fast", 2, 1), ("fast", 2, 1), ("slow", 2, 0)]
    with pytest.raises(ValueError):
        prop.unit_steps(order, [700e6, 700e6, 699e6, 700e6, 700e6, 698e6], 1e-7 * np.arange(1, 7))


def ring_crossings(frequency, cycles, duty=0.47, noise=0.0, start=10e-9):
    period = 1 / frequency
    rises = start + period * np.arange(cycles + 1)
    falls = rises[:-1] + duty * period
    jitter = np.random.default_rng(1)
    return rises + noise * jitter.standard_normal(rises.size), falls + noise * jitter.standard_normal(falls.size)


def test_fitted_frequency_is_exact_on_clean_crossings_at_any_duty_cycle():
    for duty in (0.3, 0.5, 0.7):
        rises, falls = ring_crossings(672e6, 40, duty)
        hz, instant = prop.fitted_frequency(rises, falls, 40)
        assert hz == pytest.approx(672e6, rel=1e-9)
        assert rises[0] < instant < rises[-1]


def test_fitted_frequency_averages_crossing_noise_better_than_the_end_points():
    rises, falls = ring_crossings(672e6, 42, noise=0.2e-12)
    hz, _ = prop.fitted_frequency(rises, falls, 42)
    assert abs(hz / 672e6 - 1) < 2e-6


def test_fitted_frequency_uses_only_the_cycles_asked_for():
    rises, falls = ring_crossings(672e6, 10)
    longer = np.concatenate([rises, rises[-1] + 2e-9 * np.arange(1, 4)])
    hz, _ = prop.fitted_frequency(longer, falls, 10)
    assert hz == pytest.approx(672e6, rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda rises, falls: (rises[:5], falls),
    lambda rises, falls: (rises, falls[:-1]),
    lambda rises, falls: (rises, np.sort(np.append(falls, falls[3]))),
    lambda rises, falls: (rises, np.sort(np.append(falls, falls[3] + 1e-11))),
    lambda rises, falls: (rises[::-1], falls),
])
def test_fitted_frequency_refuses_missing_or_garbled_crossings(change):
    rises, falls = ring_crossings(672e6, 10)
    with pytest.raises(ValueError):
        prop.fitted_frequency(*change(rises, falls), 10)
