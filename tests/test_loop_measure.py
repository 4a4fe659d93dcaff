import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_measure  # noqa: E402

PERIOD = 1 / 48e6
VDD = 1.8


def square(time, rises, width):
    """0 to VDD pulses of WIDTH from each of RISES, with 10 ps edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / 10e-12 + 0.5, 0, 1) - np.clip((time - rise - width) / 10e-12 + 0.5, 0, 1)
    return VDD * wave


def loop_wave(errors, bb, fine, extra_div=()):
    """ref_buf, div, bb and fine bits of a run with the given errors, sampled bb and codes."""
    count = len(errors)
    reference = 5e-9 + PERIOD * np.arange(count)
    time = np.arange(0, reference[-1] + 0.55 * PERIOD, 5e-12)
    divider = np.sort(np.concatenate([reference + np.asarray(errors), extra_div]))
    wave = {"time": time, "v(ref_buf)": square(time, reference, PERIOD / 2),
            "v(div)": square(time, divider, 3e-9)}
    # bb changes on the falling edge before the rising edge that samples it
    level = np.zeros_like(time)
    code = np.zeros((8, time.size))
    for index in range(count):
        after = time >= reference[index] - PERIOD / 2
        level[after] = bb[index]
        later = time >= reference[index] + 0.5e-9
        for bit in range(8):
            code[bit, later] = (fine[index] >> bit) & 1
    wave["v(bb)"] = VDD * level
    for bit in range(8):
        wave[f"v(f{bit})"] = VDD * code[bit]
    return wave


def test_cycles_reads_errors_bits_codes_and_counts():
    errors = [-150e-12, -100e-12, 20e-12, 3e-12, -7e-12]
    bb = [1, 0, 0, 1, 1]
    fine = [119, 120, 119, 119, 118]
    found = loop_measure.cycles(loop_wave(errors, bb, fine), VDD, PERIOD)
    assert found.error == pytest.approx(errors, abs=0.05e-12)
    assert found.bb.tolist() == bb
    assert found.fine.tolist() == fine
    assert found.div_count.tolist() == [1] * 5


def test_cycles_counts_a_second_divider_edge():
    wave = loop_wave([0.0] * 4, [0] * 4, [7] * 4, extra_div=[5e-9 + 1.2 * PERIOD])
    assert loop_measure.cycles(wave, VDD, PERIOD).div_count.tolist() == [1, 2, 1, 1]


def test_cycles_close_the_last_cycle_half_a_period_after_its_edge():
    wave = loop_wave([0.0] * 4, [0] * 4, [7] * 4, extra_div=[5e-9 + 3.4 * PERIOD])
    assert loop_measure.cycles(wave, VDD, PERIOD).div_count.tolist() == [1, 1, 1, 2]


def test_cycles_leave_out_an_edge_whose_half_period_the_run_does_not_hold():
    wave = loop_wave([-20e-12, 10e-12, 0.0, 5e-12], [0, 1, 1, 0], [7, 8, 9, 10])
    cut = wave["time"] <= 5e-9 + 3.3 * PERIOD
    found = loop_measure.cycles({name: values[cut] for name, values in wave.items()}, VDD, PERIOD)
    assert found.error == pytest.approx([-20e-12, 10e-12, 0.0], abs=0.05e-12)
    assert found.fine.tolist() == [7, 8, 9]
    assert found.div_count.tolist() == [1, 1, 1]


def test_nearest_marks_a_cycle_without_an_edge():
    reference = PERIOD * np.arange(3)
    offsets = loop_measure.nearest(reference, np.array([5e-12, 2 * PERIOD - 8e-12]), PERIOD)
    assert offsets[0] == pytest.approx(5e-12)
    assert np.isnan(offsets[1])
    assert offsets[2] == pytest.approx(-8e-12)


def test_cycles_refuses_a_run_without_edges():
    wave = loop_wave([0.0] * 3, [0] * 3, [1] * 3)
    wave["v(div)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        loop_measure.cycles(wave, VDD, PERIOD)


def test_count_ok_needs_one_divider_edge_and_n_ring_edges():
    ring = np.arange(0, 60) * 1.0
    divider = np.array([0.5, 14.5, 28.5, 42.5])
    counts = loop_measure.ring_counts(ring, divider)
    assert counts.tolist() == [14, 14, 14]
    assert loop_measure.count_ok([1, 1, 1], counts, 14)
    assert not loop_measure.count_ok([1, 1, 1], counts, 13)
    assert not loop_measure.count_ok([1, 2, 1], counts, 14)
    assert not loop_measure.count_ok([1, 1, 1], [14, 15, 14], 14)
    with pytest.raises(ValueError):
        loop_measure.count_ok([], counts, 14)


def test_detector_sign_right_and_swapped():
    errors = np.array([30e-12, -25e-12, 2e-12, 40e-12, -30e-12])
    right = np.array([1, 0, 1, 1, 0])
    assert loop_measure.detector_sign(errors, right, 0.0, 10e-12) == (4, True)
    assert loop_measure.detector_sign(errors, 1 - right, 0.0, 10e-12) == (4, False)
    # about a lock point of 15 ps the third error is early, and its bb is wrong
    assert loop_measure.detector_sign(errors, right, 15e-12, 10e-12) == (5, False)
    with pytest.raises(ValueError):
        loop_measure.detector_sign(errors, right[:-1], 0.0, 10e-12)


def ring_edges(reference, fine, bb, centre=672e6, per_code=-390e-6, per_pb=300e-6):
    """Ring edges whose frequency follows the fine code and pb of each half cycle."""
    edges = [reference[0]]
    halves = []
    for index in range(len(reference) - 1):
        middle = reference[index] + PERIOD / 2
        halves += [(middle, fine[index], bb[index]), (reference[index + 1], fine[index], bb[index + 1])]
    for end, code, pb in halves:
        hz = centre * (1 + per_code * (code - 119) + per_pb * (pb - 0.5))
        while edges[-1] + 1 / hz < end:
            edges.append(edges[-1] + 1 / hz)
    return np.array(edges)


def test_code_and_pb_steps_take_both_signs():
    reference = PERIOD * np.arange(13)
    fine = [119, 120, 119, 118, 119, 120, 119, 119, 120, 118, 119, 119]
    bb = [0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1]
    found = loop_measure.halves(ring_edges(reference, fine, bb), reference, fine, bb, PERIOD)
    per_code, per_pb = loop_measure.code_and_pb_steps(found)
    assert per_code == pytest.approx(-390e-6, rel=0.1)
    assert per_pb == pytest.approx(300e-6, rel=0.1)
    found = loop_measure.halves(ring_edges(reference, fine, bb, per_code=390e-6, per_pb=-300e-6),
                                reference, fine, bb, PERIOD)
    per_code, per_pb = loop_measure.code_and_pb_steps(found)
    assert per_code > 0 and per_pb < 0


def test_code_and_pb_steps_need_two_codes_and_both_levels():
    reference = PERIOD * np.arange(6)
    bb = [0, 1, 0, 1, 0, 1]
    found = loop_measure.halves(ring_edges(reference, [119] * 5, bb), reference, [119] * 5, bb, PERIOD)
    with pytest.raises(ValueError):
        loop_measure.code_and_pb_steps(found)


def test_step_error_pct_known_value_and_bad_input():
    transistor = np.array([-40e-12, -36e-12, -32e-12, -28e-12])
    model = transistor + np.array([2e-12, -2e-12, 2e-12, -2e-12])
    assert loop_measure.step_error_pct(transistor, model, 40e-12) == pytest.approx(5.0)
    assert loop_measure.step_error_pct(model, transistor, 40e-12) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        loop_measure.step_error_pct(transistor, model[:-1], 40e-12)
    with pytest.raises(ValueError):
        loop_measure.step_error_pct(transistor, np.array([np.nan, 0, 0, 0]), 40e-12)
    with pytest.raises(ValueError):
        loop_measure.step_error_pct(transistor, model, 0.0)


def test_settle_and_hold_about_the_lock_point():
    errors = np.concatenate([np.linspace(-150e-12, -40e-12, 12), np.full(70, -12e-12)])
    errors[50::3] = -20e-12
    settle, hold = loop_measure.settle_and_hold(errors, 25e-12, 64)
    assert settle == 12
    assert len(hold) == 64 and hold[-1] == errors[-1]
    settle, _ = loop_measure.settle_and_hold(np.tile([60e-12, -60e-12], 40), 25e-12, 64)
    assert settle == 80
    with pytest.raises(ValueError):
        loop_measure.settle_and_hold(np.full(30, 1e-12), 25e-12, 64)


def test_fitted_preset_reads_the_ring_about_the_preset():
    reference = PERIOD * np.arange(13)
    fine = [119, 120, 119, 118, 119, 120, 119, 119, 120, 118, 119, 119]
    bb = [0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1]
    found = loop_measure.halves(ring_edges(reference, fine, bb), reference, fine, bb, PERIOD)
    assert loop_measure.fitted_preset_ppm(found, 119.0, 672e6) == pytest.approx(0.0, abs=5)
    assert loop_measure.fitted_preset_ppm(found, 119.5, 672e6) == pytest.approx(-195.0, abs=5)
    assert loop_measure.fitted_preset_ppm(found, 118.5, 672e6) == pytest.approx(195.0, abs=5)
    fast = loop_measure.halves(ring_edges(reference, fine, bb, centre=672e6 * (1 + 40e-6)), reference, fine, bb,
                               PERIOD)
    assert loop_measure.fitted_preset_ppm(fast, 119.0, 672e6) == pytest.approx(40.0, abs=5)
