import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "blocks"))

from common import crossings, level_at  # noqa: E402


def ramp_wave():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0, 1.0])
    return time, value


def test_rising_and_falling_edges_are_interpolated():
    time, value = ramp_wave()
    assert crossings(time, value, 0.5, 1) == pytest.approx([0.25, 4.5])
    assert crossings(time, value, 0.5, -1) == pytest.approx([2.75])


def test_level_sets_the_instant():
    time, value = ramp_wave()
    assert crossings(time, value, 1.5, 1) == pytest.approx([0.75])
    assert crossings(time, value, 1.5, -1) == pytest.approx([2.25])


def test_sampled_square_wave_period():
    time = np.linspace(0, 10e-9, 10001)
    value = (np.sin(2 * np.pi * 720e6 * time) > 0).astype(float)
    edges = crossings(time, value, 0.5, 1)
    assert np.diff(edges).mean() == pytest.approx(1 / 720e6, rel=1e-3)


def test_level_at_interpolates():
    time, value = ramp_wave()
    assert level_at(time, value, [0.5, 2.5]) == pytest.approx([1.0, 1.0])


@pytest.mark.parametrize("time, value", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(ValueError):
        crossings(time, value, 0.5, 1)


def test_bad_direction_fails():
    time, value = ramp_wave()
    with pytest.raises(ValueError):
        crossings(time, value, 0.5, 0)


def test_instant_outside_run_fails():
    time, value = ramp_wave()
    with pytest.raises(ValueError):
        level_at(time, value, [6.0])
