import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import supply  # noqa: E402
from startup import drift  # noqa: E402


def test_sine_points_have_the_amplitude_and_start_at_zero_phase():
    points = supply.sine(10e6, 40e-9, 200e-9, 1.8)
    times, values = np.array(points).T
    assert times[0] == pytest.approx(40e-9) and times[-1] == pytest.approx(240e-9)
    assert values[0] == pytest.approx(1.8)
    assert values.max() == pytest.approx(1.8 + supply.AMPLITUDE, abs=1e-5)
    assert values.min() == pytest.approx(1.8 - supply.AMPLITUDE, abs=1e-5)
    quarter = np.interp(65e-9, times, values)
    assert quarter == pytest.approx(1.8 + supply.AMPLITUDE, abs=1e-4)


def test_schedule_times_whole_periods_of_each_tone():
    points, windows, stop = supply.schedule(1.8)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for (frequency, _, periods), (tone, begin, end) in zip(supply.TONES, windows):
        assert tone == frequency
        assert (end - begin) * frequency == pytest.approx(periods)
    assert stop == pytest.approx(windows[-1][2])


def test_edges_in_refuses_a_window_without_enough_edges():
    edges = np.arange(10) * 1e-9
    assert list(supply.edges_in(edges, 2e-9, 5e-9)) == pytest.approx([2e-9, 3e-9, 4e-9, 5e-9])
    with pytest.raises(RuntimeError):
        supply.edges_in(edges, 2e-9, 3e-9)


def test_drift_known_answer_and_sign():
    period = 1 / 700e6
    times = np.cumsum(np.full(800, period))
    hz, worst = drift(times)
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert hz[0] == pytest.approx(700e6)
    # frequency rising by 2e-5 a microsecond reads as positive drift
    rising = np.cumsum(period / (1 + 2e-5 * np.arange(800) * period / 1e-6))
    hz, worst = drift(rising)
    assert worst == pytest.approx(2e-5 * (hz.size - 1) * 100e-9 / 1e-6, rel=0.05)
    assert hz[-1] > hz[0]


def test_drift_refuses_too_short_a_run():
    with pytest.raises(ValueError):
        drift(np.arange(100) * 1e-9)
