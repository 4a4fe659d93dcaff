import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from decks import Codes, settle_times, window_mean  # noqa: E402
from trim import Point, null_offset, sign_search  # noqa: E402


def recorder(difference):
    """A differences() stand-in that logs every code it is asked for."""
    asked = []

    def differences(codes):
        asked.extend(codes)
        return [difference(code) for code in codes]

    return differences, asked


# sign search

@pytest.mark.parametrize("null", [0.4, 17.4, 63.2, 64.7, 101.3, 126.6])
@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_search_finds_the_code_nearest_the_sign_change(null, slope):
    differences, asked = recorder(lambda code: slope * (code - null))
    code, fail = sign_search(differences)
    assert not fail
    assert code == round(null)
    assert asked[:2] == [0, 127]
    assert len(asked) <= 9


def test_search_keeps_the_nearer_code_of_the_bracket():
    differences, _ = recorder(lambda code: 3.0 * (code - 40.8))
    assert sign_search(differences) == (41, False)
    differences, _ = recorder(lambda code: 3.0 * (code - 40.2))
    assert sign_search(differences) == (40, False)


def test_search_fails_when_the_ends_agree_and_keeps_the_smaller_end():
    differences, asked = recorder(lambda code: 5.0 + 0.1 * code)
    assert sign_search(differences) == (0, True)
    assert asked == [0, 127]
    differences, asked = recorder(lambda code: -5.0 - 0.1 * (127 - code))
    assert sign_search(differences) == (127, True)
    assert asked == [0, 127]


def test_search_stops_on_an_exact_zero():
    differences, asked = recorder(lambda code: float(code - 63))
    assert sign_search(differences) == (63, False)
    assert asked == [0, 127, 63]


# null offset

def parabola_points(vertex, middle=1.75, step=0.025, curvature=-4e9, top=650e6):
    return [Point(top + curvature * (volts - vertex) ** 2, volts)
            for volts in (middle - step, middle, middle + step)]


@pytest.mark.parametrize("offset", [-0.030, -0.004, 0.0, 0.011, 0.060])
def test_null_offset_places_the_vertex(offset):
    lower, middle, upper = parabola_points(1.75 + offset)
    assert null_offset(lower, middle, upper) == pytest.approx(offset, abs=1e-9)


def test_null_offset_with_uneven_levels_and_either_curvature():
    for curvature in (-3e9, 5e9):
        points = [Point(700e6 + curvature * (volts - 1.7612) ** 2, volts) for volts in (1.731, 1.7563, 1.7788)]
        assert null_offset(*points) == pytest.approx(1.7612 - 1.7563, abs=1e-9)


def test_null_offset_sign_follows_the_side():
    below = null_offset(*parabola_points(1.74))
    above = null_offset(*parabola_points(1.76))
    assert below < 0 < above


def test_null_offset_refuses_a_straight_line_and_bad_levels():
    line = [Point(600e6 + 1e8 * volts, volts) for volts in (1.725, 1.75, 1.775)]
    with pytest.raises(ValueError):
        null_offset(*line)
    lower, middle, upper = parabola_points(1.75)
    with pytest.raises(ValueError):
        null_offset(upper, middle, lower)
    with pytest.raises(ValueError):
        null_offset(lower, Point(float("nan"), 1.75), upper)


# window mean

def test_window_mean_of_a_ramp_and_a_step():
    t = np.linspace(0, 10e-9, 101)
    assert window_mean(t, 2 * t / 10e-9, 2e-9, 6e-9) == pytest.approx(0.8)
    step = np.where(t < 5e-9, 1.0, 3.0)
    assert window_mean(t, step, 3e-9, 7e-9) == pytest.approx(2.0, abs=0.03)


def test_window_mean_refuses_a_window_outside_or_garbled_input():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        window_mean(t, np.ones(11), 5e-9, 12e-9)
    with pytest.raises(ValueError):
        window_mean(t, np.ones(11), 6e-9, 5e-9)
    with pytest.raises(ValueError):
        window_mean(t, np.ones(10), 1e-9, 5e-9)
    with pytest.raises(ValueError):
        window_mean(t[::-1], np.ones(11), 1e-9, 5e-9)


# settle times

def test_settle_follows_what_changed():
    runs = [(Codes(dac=40, step=3), None), (Codes(dac=40, step=0), None), (Codes(dac=41, step=3), None),
            (Codes(dac=41, step=3), None), (Codes(dac=41, step=3), 1.81), (Codes(dac=41, step=3, fine=90), 1.81)]
    assert settle_times(runs, 50e-9, 20e-9) == [0.0, 20e-9, 50e-9, 0.0, 20e-9, 0.0]
    assert settle_times(runs, 20e-9, 50e-9) == [0.0, 50e-9, 20e-9, 0.0, 50e-9, 0.0]
