import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ring, tables  # noqa: E402
from model.dco import Dco, TableError  # noqa: E402

PERIOD = 1.5e-9


def test_line_fits_period_and_phase():
    edges = 3e-9 + PERIOD * np.arange(10)
    line = ring.Line(edges)
    assert line.period == pytest.approx(PERIOD, rel=1e-12)
    assert line.phase(3e-9 + 2.5 * PERIOD) == pytest.approx(2.5, abs=1e-9)
    with pytest.raises(ValueError):
        ring.Line(edges[:2])
    with pytest.raises(ValueError):
        ring.Line(edges[::-1])


def stepped_edges(periods, change_times, shifts, stop):
    """Edges of a ring whose period changes, and whose edges shift later, at the given times."""
    bounds = [0.0, *change_times, stop]
    edges, phase = [], 0.0
    for index, (begin, end) in enumerate(zip(bounds, bounds[1:])):
        if index:
            phase -= shifts[index - 1] / periods[index]
        first = math.ceil(phase)
        cycles = np.arange(first, math.floor(phase + (end - begin) / periods[index]) + 1)
        edges += list(begin + (cycles - phase) * periods[index])
        phase += (end - begin) / periods[index]
    return np.array(edges)


def test_kick_of_a_phase_step_at_a_frequency_change():
    changes = [40e-9, 80e-9]
    edges = stepped_edges([PERIOD, PERIOD * 1.001, PERIOD], changes, [2e-12, -5e-12], stop=120e-9)
    lines = ring.window_lines(edges, [(0, 40e-9), (40e-9, 80e-9), (80e-9, 120e-9)])
    assert lines[1].period == pytest.approx(PERIOD * 1.001, rel=1e-9)
    # the step lands on the first edge after the change, so it reads as that edge coming later
    assert ring.kick(lines[0], lines[1], changes[0]) == pytest.approx(2e-12, abs=0.01e-12)
    assert ring.kick(lines[1], lines[2], changes[1]) == pytest.approx(-5e-12, abs=0.01e-12)


def test_window_lines_need_edges():
    edges = PERIOD * np.arange(20)
    with pytest.raises(ValueError):
        ring.window_lines(edges, [(0, 3 * PERIOD)])


def test_kick_steps_recover_known_steps_under_drift():
    count = 120
    steps = np.array([1e-12, -2e-12, 3e-12, 0.5e-12])
    kicks = np.array([20.3, 45.6, 70.1, 95.8]) * PERIOD
    index = np.arange(count)
    drift = 1e-3 * PERIOD * (index / count) ** 2 * count / 4
    edges = PERIOD * index + drift
    for when, step in zip(kicks, steps):
        edges = edges + np.where(edges > when, step, 0.0)
    found, residual = ring.kick_steps(edges, kicks)
    assert found == pytest.approx(steps, abs=0.01e-12)
    assert residual < 0.01e-12


def test_kick_steps_refuse_bad_input():
    edges = PERIOD * np.arange(40)
    with pytest.raises(ValueError):
        ring.kick_steps(edges, [50 * PERIOD])
    with pytest.raises(ValueError):
        ring.kick_steps(edges, [20 * PERIOD, 10 * PERIOD])
    with pytest.raises(ValueError):
        ring.kick_steps(np.delete(edges, 15), [20 * PERIOD])


def test_kick_phases():
    edges = PERIOD * np.arange(10)
    assert ring.kick_phases(edges, [2.25 * PERIOD, 5.9 * PERIOD]) == pytest.approx([0.25, 0.9])
    with pytest.raises(ValueError):
        ring.kick_phases(edges, [-1e-9])


def test_sensitivity_fits_a_sine_and_divides_by_charge():
    phases = np.arange(20) / 20
    charges = np.where(np.arange(20) % 2 == 0, 6e-15, -6e-15)
    steps = 600 * np.sin(2 * math.pi * phases) * charges
    sensitivity = ring.Sensitivity(phases, steps, charges)
    assert sensitivity(np.array([0.25, 0.75])) == pytest.approx([600, -600], rel=1e-6)
    with pytest.raises(ValueError):
        ring.Sensitivity(phases[:8], steps[:8], charges[:8])


def test_frequency_noise_of_white_noise_and_a_constant_sensitivity():
    class Flat:
        def __call__(self, phases):
            return np.full(len(phases), 500.0)
    phases = np.arange(8) / 8
    frequencies = np.logspace(3, 9, 13)
    white = np.full((8, 13), 1e-22)
    assert ring.frequency_noise(Flat(), phases, frequencies, white, nodes=4) == pytest.approx(4 * 500 ** 2 * 1e-22)


def test_frequency_noise_of_flicker_follows_the_mean_sensitivity():
    sine = ring.Sensitivity(np.arange(16) / 16, np.sin(2 * math.pi * np.arange(16) / 16), np.ones(16))
    phases = np.arange(8) / 8
    frequencies = np.array([1e3, 1e6, 1e9])
    flicker = np.outer(np.ones(8), [1e-16, 1e-19, 0.0])
    # a sensitivity with no mean does not turn noise that is the same at every phase into frequency noise
    assert ring.frequency_noise(sine, phases, frequencies, flicker)[0] == pytest.approx(0, abs=1e-30)
    # noise only in the first half of the cycle, where the sine is positive, does
    half = flicker * (phases < 0.5)[:, None]
    found = ring.frequency_noise(sine, phases, frequencies, half, nodes=1)
    expected = (np.mean(sine(phases) * (phases < 0.5)) * 1e-8) ** 2
    assert found[0] == pytest.approx(expected, rel=1e-9)


def test_frequency_noise_refuses_garbled_spectra():
    sine = ring.Sensitivity(np.arange(16) / 16, np.sin(2 * math.pi * np.arange(16) / 16), np.ones(16))
    with pytest.raises(ValueError):
        ring.frequency_noise(sine, np.arange(8) / 8, [1e3, 1e6], np.ones((7, 2)))
    with pytest.raises(ValueError):
        ring.frequency_noise(sine, np.arange(8) / 8, [1e3, 1e6], -np.ones((8, 2)))


# tables from measured codes

MEASURED = {(0, 0): 1250e6, (1, 0): 1180e6, (2, 0): 1150e6, (4, 0): 1025e6, (0, 255): 1075e6,
            (8, 0): 837e6, (16, 0): 612e6, (16, 128): 568e6, (16, 255): 552e6, (31, 0): 388e6, (31, 255): 368e6}


def measured_table(**changes):
    fast = {coarse: hz for (coarse, fine), hz in MEASURED.items() if fine == 0}
    slow = {coarse: hz for (coarse, fine), hz in MEASURED.items() if fine == 255}
    shape = {fine: hz for (coarse, fine), hz in MEASURED.items() if coarse == 16}
    arguments = dict(corner="tt", temperature=27.0, rail=1.76, dac=64, fast_hz=fast, slow_hz=slow, shape_hz=shape,
                     unit_period=1.45e-9, unit_step=0.1e-12, temperatures=[-40.0, 27.0, 125.0],
                     temperature_gain=[0.99, 1.0, 1.02], rail_levels={0: 0.065, 1: 0.04, 3: 0.015},
                     kicks=dict.fromkeys(["pb_rise", "pb_fall", "fine_lsb_up", "fine_lsb_down", "fine_all_up",
                                          "fine_all_down"], 0.0))
    arguments.update(changes)
    return tables.table(**arguments)


def test_table_reads_back_every_measured_code():
    dco = Dco(measured_table())
    for (coarse, fine), hz in MEASURED.items():
        assert dco.frequency(coarse, fine) == pytest.approx(hz, rel=1e-9)


def test_table_interpolates_bands_between_measured_codes():
    dco = Dco(measured_table())
    expected = 1 / (1 / 837e6 + (1 / 612e6 - 1 / 837e6) * 3 / 8)
    assert dco.frequency(11, 0) == pytest.approx(expected, rel=1e-9)
    low, high = 1 / 552e6 - 1 / 612e6, 1 / 368e6 - 1 / 388e6
    assert dco.period(23, 255) - dco.period(23, 0) == pytest.approx(low + (high - low) * 7 / 15, rel=1e-9)


def test_table_refuses_missing_or_unordered_codes():
    with pytest.raises(TableError):
        measured_table(fast_hz={0: 1e9, 1: 0.9e9})
    fast = {coarse: hz for (coarse, fine), hz in MEASURED.items() if fine == 0}
    fast[8], fast[16] = fast[16], fast[8]
    with pytest.raises(TableError):
        measured_table(fast_hz=fast)
    with pytest.raises(TableError):
        measured_table(shape_hz={0: 612e6, 128: 568e6})
    with pytest.raises(TableError):
        measured_table(slow_hz={0: 1300e6, 16: 552e6, 31: 368e6})
