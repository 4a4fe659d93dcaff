import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import control, figures, noise  # noqa: E402
from model.bbpd import Detector  # noqa: E402
from model.dco import Dco  # noqa: E402
from model.loop import Loop, Record, held, lock_cycle  # noqa: E402
from model.plant import Codes, Plant  # noqa: E402

CASES = ROOT / "tests" / "cases"
RATE = 48e6


def test_jitter_of_a_tone_inside_and_outside_the_band():
    time = np.arange(1 << 16) / RATE
    inside = 2e-12 * np.sin(2 * math.pi * 1e6 * time)
    outside = 2e-12 * np.sin(2 * math.pi * 22e6 * time)
    assert figures.jitter(inside) == pytest.approx(2e-12 / math.sqrt(2), rel=0.02)
    assert figures.jitter(outside) < 0.05e-12


def test_detector_gain_of_gaussian_and_uniform_errors():
    rng = np.random.default_rng(1)
    sigma = 4e-12
    gaussian = rng.normal(0, sigma, 20000)
    assert figures.detector_gain(gaussian) == pytest.approx(math.sqrt(2 / math.pi) / sigma, rel=0.05)
    uniform = rng.uniform(-5e-12, 5e-12, 20000)
    assert figures.detector_gain(uniform) == pytest.approx(1 / 5e-12, rel=0.1)
    # an offset far out in the tail sees few errors
    assert figures.detector_gain(gaussian, offset=3 * sigma) < 0.05 * figures.detector_gain(gaussian)


def test_detector_gain_with_a_metastable_width_matches_a_simulated_detector():
    rng = np.random.default_rng(2)
    sigma, width, nudge = 4e-12, 3e-12, 0.2e-12
    draws = rng.normal(0, sigma, 200000)
    means = []
    for shift in (-nudge, nudge):
        detector = Detector(0.0, width)
        means.append(np.mean([2 * detector.decide(value + shift) - 1 for value in draws]))
    simulated = (means[1] - means[0]) / (2 * nudge)
    found = figures.detector_gain(rng.normal(0, sigma, 200000), 0.0, width)
    assert found == pytest.approx(simulated, rel=0.15)
    assert found > figures.detector_gain(rng.normal(0, sigma, 200000))


def test_detector_gain_refuses_garbled_errors():
    with pytest.raises(ValueError):
        figures.detector_gain(np.zeros(1000))
    with pytest.raises(ValueError):
        figures.detector_gain(np.ones(10))
    with pytest.raises(ValueError):
        figures.detector_gain(np.append(np.ones(200), np.nan))
    with pytest.raises(ValueError):
        figures.detector_gain(np.linspace(-1e-12, 1e-12, 200), 0.0, 4e-12)


def test_loop_transfer_of_the_proportional_path_alone():
    """With no integral path and a small loop gain the loop is first order."""
    step, gain = 1e-4, 0.05e12
    beta = (1 / RATE) * step * gain / 2
    transfer = figures.loop_transfer([1e3], step, 4e-4, 0, gain)
    assert abs(transfer[0]) == pytest.approx(1, rel=1e-3)
    found, peak = figures.loop_bandwidth(step, 4e-4, 0, gain)
    assert found == pytest.approx(beta * RATE / (2 * math.pi), rel=0.1)
    assert peak == pytest.approx(1, abs=0.05)


def test_loop_bandwidth_grows_with_step_and_gain_and_integral_path_peaks():
    base, _ = figures.loop_bandwidth(1e-4, 4e-4, 40, 0.2e12)
    assert figures.loop_bandwidth(2e-4, 4e-4, 40, 0.2e12)[0] > 1.5 * base
    assert figures.loop_bandwidth(1e-4, 4e-4, 40, 0.4e12)[0] > 1.5 * base
    assert figures.loop_bandwidth(1e-4, 4e-4, 160, 0.2e12)[1] > figures.loop_bandwidth(1e-4, 4e-4, 10, 0.2e12)[1]


def simulated_transfer(frequency, step, lsb, ki, gain, cycles=20000):
    """Gain of the loop's difference equations, run in time, from a reference sine to the output."""
    period = 1 / RATE
    reference = 1e-12 * np.sin(2 * math.pi * frequency * np.arange(cycles) * period)
    output = np.zeros(cycles)
    decisions = np.zeros(cycles)
    accumulator = np.zeros(cycles)
    for k in range(cycles - 1):
        decisions[k] = gain * (output[k] - reference[k])
        code = accumulator[k - 2] if k >= 2 else 0.0
        accumulator[k] = (accumulator[k - 1] if k >= 1 else 0.0) - ki * decisions[k] / (1 << control.FRACTION_BITS)
        previous = decisions[k - 1] if k >= 1 else 0.0
        output[k + 1] = output[k] - period * step / 4 * (decisions[k] + previous) + period * lsb * code
    half = slice(cycles // 2, None)
    return noise.tone(output[half], RATE, frequency) / noise.tone(reference[half], RATE, frequency)


@pytest.mark.parametrize("frequency", [0.5e6, 2e6, 5e6])
def test_loop_transfer_matches_the_difference_equations(frequency):
    frequency = round(frequency / (RATE / 10000)) * RATE / 10000
    step, lsb, ki, gain = 1e-4, 4e-4, 60, 0.2e12
    expected = simulated_transfer(frequency, step, lsb, ki, gain)
    found = figures.loop_transfer([frequency], step, lsb, ki, gain)[0]
    assert abs(found) == pytest.approx(abs(expected), rel=0.02)
    assert np.angle(found) == pytest.approx(np.angle(expected), abs=0.03)


def triangle_trace(carrier, depth, cycles, period=1 / RATE):
    """Stretches of half a reference period, the frequency alternately DEPTH above and below CARRIER."""
    trace, phase = [], 0.0
    for half in range(2 * cycles):
        frequency = carrier * (1 + (depth if half % 2 == 0 else -depth))
        start = half * period / 2
        trace.append((start, phase, frequency))
        phase += frequency * period / 2
    return trace


def test_spur_of_a_triangle_of_timing_error():
    carrier, depth, cycles = 672e6, 1e-4, 400
    trace = triangle_trace(carrier, depth, cycles)
    period = 1 / RATE
    # x(t) is a triangle of peak-to-peak depth T / 2; its fundamental is 8 / pi^2 of its half swing
    amplitude = 8 / math.pi ** 2 * depth * period / 4
    expected = 20 * math.log10(2 * math.pi * carrier * amplitude / 2)
    found = figures.spur(trace, carrier, RATE, 0, (2 * cycles - 1) * period / 2)
    assert found == pytest.approx(expected, abs=0.2)
    # a second harmonic of a triangle is absent
    assert figures.spur(trace, carrier, 2 * RATE, 0, (2 * cycles - 1) * period / 2) < expected - 30


def test_spur_ignores_a_large_offset_and_a_stray_window():
    carrier, depth, cycles = 672e6, 1e-4, 400
    trace = [(start, phase + 12345.678, frequency) for start, phase, frequency in triangle_trace(carrier, depth, cycles)]
    period = 1 / RATE
    amplitude = 8 / math.pi ** 2 * depth * period / 4
    expected = 20 * math.log10(2 * math.pi * carrier * amplitude / 2)
    found = figures.spur(trace, carrier, RATE, 0.3 * period, 390.7 * period)
    assert found == pytest.approx(expected, abs=0.3)


def test_spur_refuses_a_short_trace():
    with pytest.raises(ValueError):
        figures.spur(triangle_trace(672e6, 1e-4, 2), 672e6, RATE, 0, 1e-6)


def test_lock_cycle_of_records():
    def record(lock, error):
        zeros = np.zeros(len(lock))
        return Record(np.array(error, dtype=float), zeros, zeros, np.array(lock), zeros, zeros, zeros, zeros,
                      np.arange(len(lock)), None)
    assert lock_cycle(record([0, 0, 1, 1, 1], [1, 1, 0, 0, 0])) == 2
    assert lock_cycle(record([0, 1, 0, 1, 1], [0, 0, 0, 0, 0])) == 3
    assert lock_cycle(record([0, 1, 1, 1, 0], [0, 0, 0, 0, 0])) is None
    assert lock_cycle(record([1, 1, 1, 1, 1], [0, 0, 1e-9, 0, 0])) == 3
    assert lock_cycle(record([1, 1, 1, 1, 1], [0, 0, math.nan, 0, 0])) == 3


def test_held_needs_lock_and_one_divider_edge_a_cycle():
    zeros = np.zeros(6)
    def record(lock, count):
        return Record(zeros, zeros, zeros, np.array(lock), zeros, zeros, zeros, zeros, np.array(count), None)
    assert held(record([0, 1, 1, 1, 1, 1], [1, 2, 3, 4, 5, 6]), 1)
    assert not held(record([0, 1, 1, 0, 1, 1], [1, 2, 3, 4, 5, 6]), 1)
    assert not held(record([0, 1, 1, 1, 1, 1], [1, 2, 3, 5, 6, 7]), 1)
    assert not held(record([0, 1, 1, 1, 1, 1], [1, 2, 3, 3, 4, 5]), 1)
    assert not held(record([0, 1, 1, 1, 1, 1], [1, 2, 3, 4, 5, 6]), 6)


def test_model_loop_locks_at_each_ratio_on_the_typical_table():
    dco = Dco.from_file(CASES / "dco_tt.toml")
    for ratio in (12, 15):
        record = Loop(dco, ratio, registers={control.TRIM_12 + ratio - 12: 55}, seed=ratio).run(2400)
        found = lock_cycle(record)
        assert found is not None and found < 1900
        settled = record.error[found:]
        assert np.max(np.abs(settled)) < 50e-12


def test_model_loop_record_tie_is_error_plus_reference_jitter():
    dco = Dco.from_file(CASES / "dco_tt.toml")
    modulation = 1e-12 * np.sin(np.arange(600) / 7)
    record = Loop(dco, 14, crystal=False, reference=modulation, seed=2).run(600)
    inside = np.isfinite(record.error)
    assert np.allclose(record.tie[inside], record.error[inside] + modulation[inside])


def test_plant_trace_stretches_join_up():
    dco = Dco.from_file(CASES / "dco_tt.toml")
    plant = Plant(dco, Detector(), ratio=14)
    plant.trace = []
    for _ in range(5):
        plant.cycle(Codes(coarse=10, fine=100, prop=4, dac=55))
    for (start, phase, frequency), (end, following, _) in zip(plant.trace, plant.trace[1:]):
        assert following == pytest.approx(phase + frequency * (end - start), abs=0.01)


def test_peaking_takes_the_largest_run_in_either_order():
    assert figures.peaking_db([1.0, 10 ** 0.25]) == pytest.approx(5.0)
    assert figures.peaking_db([10 ** 0.25, 1.0]) == pytest.approx(5.0)
    assert figures.peaking_db([2.0]) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("peaks", [[], [1.0, math.nan], [0.0], [[1.0, 2.0]]])
def test_peaking_refuses_garbled_peaks(peaks):
    with pytest.raises(ValueError):
        figures.peaking_db(peaks)
