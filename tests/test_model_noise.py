import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402

RATE = 48e6


def test_shaped_white_sequence_has_the_asked_density():
    rng = np.random.default_rng(1)
    x = noise.shaped(lambda f: np.full_like(f, 4e-24), RATE, 1 << 16, rng)
    assert np.var(x) == pytest.approx(4e-24 * RATE / 2, rel=0.05)
    frequencies, density = noise.welch(x, RATE, 1024)
    assert np.median(density[10:-10]) == pytest.approx(4e-24, rel=0.1)


def test_shaped_sequence_follows_a_slope():
    rng = np.random.default_rng(2)
    x = noise.shaped(lambda f: 1e-20 * (1e6 / f) ** 2, RATE, 1 << 17, rng)
    frequencies, density = noise.welch(x, RATE, 4096)
    low = np.median(density[(frequencies > 0.9e6) & (frequencies < 1.1e6)])
    high = np.median(density[(frequencies > 9e6) & (frequencies < 11e6)])
    assert low == pytest.approx(1e-20, rel=0.2)
    assert low / high == pytest.approx(100, rel=0.25)


def test_loglog_interpolates_and_holds_the_ends():
    spectrum = noise.loglog([1e3, 1e5], [1e-10, 1e-14])
    assert spectrum(1e4) == pytest.approx(1e-12, rel=1e-9)
    assert spectrum(1e2) == pytest.approx(1e-10, rel=1e-9)
    assert spectrum(1e7) == pytest.approx(1e-14, rel=1e-9)
    for frequencies, values in [([1e3], [1.0]), ([1e5, 1e3], [1.0, 1.0]), ([1e3, 1e5], [1.0, -1.0]),
                                ([1e3, 1e5], [1.0, math.nan])]:
        with pytest.raises(ValueError):
            noise.loglog(frequencies, values)


def test_dco_phase_noise_of_white_frequency_noise():
    dco = noise.DcoNoise([1e3, 1e9], [1e-16, 1e-16])
    assert dco.phase_noise(700e6, [1e6])[0] == pytest.approx(10 * math.log10(700e6 ** 2 * 1e-16 / 2e12), abs=1e-9)
    # 20 dB a decade for white frequency noise
    low, high = dco.phase_noise(700e6, [1e5, 1e6])
    assert low - high == pytest.approx(20, abs=1e-9)


def test_dco_increments_walk_by_the_diffusion():
    white = 1e-16
    dco = noise.DcoNoise([1e3, 1e9], [white, white])
    rng = np.random.default_rng(3)
    steps = dco.increments(1 << 16, RATE, rng).reshape(-1, 2).sum(axis=1)
    # S_y white = 2 c, and a reference cycle adds c T to the variance
    assert np.var(steps) == pytest.approx(white / 2 / RATE, rel=0.05)


def test_crystal_jitter_matches_its_profile():
    rng = np.random.default_rng(4)
    x = noise.crystal_jitter(1 << 17, RATE, rng)
    frequencies, density = noise.welch(x, RATE, 1 << 14)
    for offset, level in [(1e5, -157.0), (1e6, -160.0)]:
        near = (frequencies > 0.8 * offset) & (frequencies < 1.25 * offset)
        phase = np.median(density[near]) * (2 * math.pi * RATE) ** 2 / 2
        assert 10 * math.log10(phase) == pytest.approx(level, abs=1.5)


def test_welch_gives_a_sine_its_power():
    count, rate = 1 << 14, 1e6
    frequency = 64 * rate / 1024
    x = 3.0 * np.sin(2 * math.pi * frequency * np.arange(count) / rate)
    frequencies, density = noise.welch(x, rate, 1024)
    assert np.trapezoid(density, frequencies) == pytest.approx(4.5, rel=0.02)
    with pytest.raises(ValueError):
        noise.welch(x[:100], rate, 1024)
    with pytest.raises(ValueError):
        noise.welch(np.append(x, np.nan), rate, 1024)


def test_integrated_over_a_flat_density():
    frequencies = np.linspace(0, 1e6, 101)
    density = np.full_like(frequencies, 2e-24)
    assert noise.integrated(frequencies, density, 1e4, 5e5) == pytest.approx(math.sqrt(2e-24 * 4.9e5))
    with pytest.raises(ValueError):
        noise.integrated(frequencies, density, 1e4, 2e6)


def test_tone_amplitude_and_phase():
    count, rate = 4096, 1e6
    frequency = 100 * rate / count
    time = np.arange(count) / rate
    x = 2e-12 * np.cos(2 * math.pi * frequency * time + 0.5) + 1e-12 * np.cos(2 * math.pi * 3 * frequency * time)
    value = noise.tone(x, rate, frequency)
    assert abs(value) == pytest.approx(2e-12, rel=1e-9)
    assert np.angle(value) == pytest.approx(0.5, abs=1e-9)


def test_bin_frequencies_are_bins_without_repeats():
    found = noise.bin_frequencies(1e6, 1000, [10.0, 1001.0, 1600.0, 5e3])
    assert found == [1000.0, 2000.0, 5000.0]


def test_bandwidth_of_a_single_pole():
    frequencies = np.logspace(4, 8, 400)
    gains = 1 / (1 + 1j * frequencies / 3e6)
    assert noise.bandwidth(frequencies, gains) == pytest.approx(3e6, rel=0.01)


def test_bandwidth_takes_the_highest_crossing_after_peaking():
    frequencies = np.array([1e5, 1e6, 2e6, 3e6, 4e6, 8e6])
    gains = np.array([1.0, 0.6, 0.65, 1.4, 0.5, 0.1])
    found = noise.bandwidth(frequencies, gains)
    assert 3e6 < found < 4e6


def test_bandwidth_refuses_what_it_cannot_bracket():
    frequencies = np.array([1e5, 1e6, 1e7])
    with pytest.raises(ValueError):
        noise.bandwidth(frequencies, [0.5, 0.4, 0.1])
    with pytest.raises(ValueError):
        noise.bandwidth(frequencies, [1.0, 1.0, 0.9])
    with pytest.raises(ValueError):
        noise.bandwidth(frequencies[::-1], [1.0, 0.5, 0.1])
