import csv
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import fine_sweep  # noqa: E402

CODES = fine_sweep.CODES


def ring(frequencies, length=40e-9, step=10e-12):
    """A sine that holds each frequency for LENGTH, its phase continuous, and the windows."""
    points = int(round(length / step))
    time = np.arange(points * len(frequencies) + 1) * step
    hz = np.repeat(frequencies, points)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(hz) * step])
    spans = [(time[index * points], time[(index + 1) * points]) for index in range(len(frequencies))]
    return time, np.sin(phase + 0.3), spans


def straight(top=700e6, lsb=0.2e6):
    return top - lsb * np.arange(CODES)


# windows

def test_window_frequencies_follow_each_window():
    time, signal, spans = ring([700e6, 350e6, 690e6])
    found = fine_sweep.window_hz(time, signal, spans, skip=2, cycles=8)
    assert found == pytest.approx([700e6, 350e6, 690e6], rel=2e-4)


def test_window_frequencies_refuse_a_window_past_the_waveform():
    time, signal, spans = ring([700e6, 690e6])
    with pytest.raises(ValueError, match="outside"):
        fine_sweep.window_hz(time, signal, spans + [(spans[-1][1], spans[-1][1] + 40e-9)], 2, 8)


def test_window_frequencies_refuse_too_few_cycles_or_a_garbled_waveform():
    time, signal, spans = ring([700e6, 690e6])
    with pytest.raises(ValueError, match="rising edges"):
        fine_sweep.window_hz(time, signal, spans, skip=2, cycles=40)
    with pytest.raises(ValueError, match="does not increase"):
        fine_sweep.window_hz(time[::-1], signal, spans, 2, 8)
    with pytest.raises(ValueError, match="time points"):
        fine_sweep.window_hz(time, signal[:-3], spans, 2, 8)
    garbled = signal.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        fine_sweep.window_hz(time, garbled, spans, 2, 8)


# linearity

def test_a_straight_sweep_has_no_dnl_or_inl():
    lsb, steps, dnl, inl = fine_sweep.linearity(straight())
    assert lsb == pytest.approx(0.2e6)
    assert steps.size == CODES - 1
    assert np.abs(dnl).max() < 1e-9
    assert np.abs(inl).max() < 1e-6


def test_a_heavy_msb_shows_at_its_carry_with_the_right_sign():
    # bit 7 one LSB heavier: the step into code 128 is two LSB, every other a little smaller
    hz = straight()
    hz[128:] -= 0.2e6
    lsb, steps, dnl, inl = fine_sweep.linearity(hz)
    assert lsb == pytest.approx(0.2e6 * 256 / 255)
    assert int(np.argmax(dnl)) + 1 == 128
    assert dnl[127] == pytest.approx(2 * 255 / 256 - 1)
    assert dnl[0] == pytest.approx(255 / 256 - 1)
    assert inl[127] < 0 < inl[128]


def test_linearity_refuses_a_rising_sweep_or_a_garbled_one():
    with pytest.raises(ValueError, match="does not fall"):
        fine_sweep.linearity(straight()[::-1])
    with pytest.raises(ValueError, match="256 expected"):
        fine_sweep.linearity(np.concatenate([straight(), [600e6]]))
    with pytest.raises(ValueError, match="at least 256"):
        fine_sweep.linearity(straight()[:200])
    with pytest.raises(ValueError, match="NaN"):
        fine_sweep.linearity(np.where(np.arange(CODES) == 9, np.nan, straight()))
    with pytest.raises(ValueError, match="positive"):
        fine_sweep.linearity(straight() - 700e6 + 10e6)
    with pytest.raises(ValueError, match="missing"):
        fine_sweep.linearity(None)


# carries and the worst code

@pytest.mark.parametrize("first, second", [(1.5, 3.0), (3.0, 1.5)])
def test_the_carry_ratio_picks_the_larger_carry_in_either_order(first, second):
    hz = straight()
    hz[64:] -= (first - 1) * 0.2e6
    hz[192:] -= (second - 1) * 0.2e6
    lsb, steps, _, _ = fine_sweep.linearity(hz)
    ratio, code = fine_sweep.carry_ratio(steps, lsb)
    assert code == (64 if first > second else 192)
    assert ratio == pytest.approx(max(first, second) * 0.2e6 / lsb)


def test_the_carry_ratio_looks_only_at_carries_into_bit_4_and_above():
    # a large step into code 8 is no carry into bit 4
    hz = straight()
    hz[8:] -= 2 * 0.2e6
    lsb, steps, _, _ = fine_sweep.linearity(hz)
    ratio, code = fine_sweep.carry_ratio(steps, lsb)
    assert ratio == pytest.approx(0.2e6 / lsb)
    assert code == 16


def test_the_carry_ratio_refuses_a_short_table_or_no_lsb():
    with pytest.raises(ValueError):
        fine_sweep.carry_ratio(np.ones(100), 1.0)
    with pytest.raises(ValueError, match="not positive"):
        fine_sweep.carry_ratio(np.ones(CODES - 1), 0.0)


@pytest.mark.parametrize("low, high", [(40, 200), (200, 40)])
def test_figures_name_the_worst_code_and_a_step_that_rises(low, high):
    # a step that rises at LOW and a double step at HIGH: the rise is the worse DNL
    hz = straight()
    hz[low:] += 1.5 * 0.2e6
    hz[high:] -= 1.0 * 0.2e6
    found = fine_sweep.figures(hz)
    assert found["monotonic"] == 0
    assert found["dnl_worst_code"] == low
    assert found["dnl_min_lsb"] == pytest.approx(-1.5, abs=0.01)
    assert found["lsb_ppm"] == pytest.approx(1e6 * (hz[0] - hz[-1]) / 255 / np.mean(hz))


def test_figures_of_a_straight_sweep():
    found = fine_sweep.figures(straight())
    assert found["monotonic"] == 1
    assert found["f_code0_mhz"] == pytest.approx(700.0)
    assert found["f_code255_mhz"] == pytest.approx(649.0)
    assert found["carry_step_lsb"] == pytest.approx(1.0)
    assert found["lsb_ppm"] == pytest.approx(1e6 * 0.2e6 / np.mean(straight()))


# sweep plan

def test_predicted_frequencies_run_between_the_ends_with_a_linear_period():
    hz = fine_sweep.predicted((1 / 1.4e-9, 1 / 1.5e-9), [0, 255, 51])
    assert hz == pytest.approx([1 / 1.4e-9, 1 / 1.5e-9, 1 / 1.42e-9])


def test_the_sweep_covers_every_code_in_order_in_chunks(monkeypatch):
    asked = []

    def frequencies(header, netlist, folder, name, runs, slowest, step, vdd, skip, cycles, start=0.0):
        asked.append((name, [codes.fine for codes in runs], [codes.coarse for codes in runs], step))
        return np.array([700e6 - 0.2e6 * codes.fine for codes in runs])

    monkeypatch.setattr(fine_sweep, "frequencies", frequencies)
    hz = fine_sweep.sweep("h", "n", "f", band=9, dac=40, vdd=1.8)
    assert hz == pytest.approx(straight())
    assert asked[0][1] == [0, 255]
    chunks = asked[1:]
    assert [code for _, fine, _, _ in chunks for code in fine] == list(range(CODES))
    assert all(len(fine) <= fine_sweep.CHUNK for _, fine, _, _ in chunks)
    assert {coarse for _, _, band, _ in asked for coarse in band} == {9}
    # the fastest chunk gets the shortest step
    assert chunks[0][3] < chunks[-1][3]


def test_the_sweep_stops_when_the_last_code_is_not_slower(monkeypatch):
    monkeypatch.setattr(fine_sweep, "frequencies", lambda *args, **kwargs: np.array([650e6, 700e6]))
    with pytest.raises(ValueError, match="not slower"):
        fine_sweep.sweep("h", "n", "f", band=9, dac=40, vdd=1.8)


def test_the_table_has_a_row_for_every_code(tmp_path):
    path = tmp_path / "fine_sweep.csv"
    fine_sweep.write_sweep(path, "tt", 11, 64, straight(), "fine_sweep.py at corner tt")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by ")
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == CODES
    assert [int(row["fine"]) for row in rows] == list(range(CODES))
    assert float(rows[255]["f_hz"]) == pytest.approx(649e6)
    assert {row["corner"] for row in rows} == {"tt"} and {row["coarse"] for row in rows} == {"11"}
