import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop_compare  # noqa: E402
from model import control  # noqa: E402
from model.bbpd import Detector  # noqa: E402
from model.dco import Dco  # noqa: E402

PERIOD = 1 / 48e6
TARGET = 672e6
CASE = ROOT / "tests" / "cases" / "dco_tt.toml"


@pytest.fixture(scope="module")
def dco():
    return Dco.from_file(CASE)


def test_table_preset_meets_the_target_nearest_mid_code(dco):
    units = [4] * 32
    coarse, fine = loop_compare.table_preset(dco, units, TARGET)
    assert 0 < fine < 255
    assert loop_compare.pb_mean_hz(dco, coarse, fine, 4) == pytest.approx(TARGET, rel=1e-6)
    others = []
    for band in range(32):
        low = loop_compare.pb_mean_hz(dco, band, 255, 4)
        high = loop_compare.pb_mean_hz(dco, band, 0, 4)
        if low <= TARGET <= high:
            others.append(band)
    assert coarse in others
    assert len(others) >= 2


def test_table_preset_refuses_a_target_out_of_reach(dco):
    with pytest.raises(ValueError):
        loop_compare.table_preset(dco, [4] * 32, 5e9)


def test_calibrated_table_meets_the_target_at_the_preset(dco):
    tuned = loop_compare.calibrated(dco, 11, 119.3, 4, TARGET)
    assert loop_compare.pb_mean_hz(tuned, 11, 119.3, 4) == pytest.approx(TARGET, rel=1e-9)
    ratio = tuned.frequency(11, 200) / dco.frequency(11, 200)
    assert ratio == pytest.approx(tuned.frequency(11, 0) / dco.frequency(11, 0), rel=1e-3)


PRESET = dict(coarse=11, units=4, dac=55, ratio=14, accumulator=16 * round(119.3 * 256), ki_unit=20)


def test_twin_tracks_from_the_preset():
    logic = loop_compare.twin(PRESET)
    assert logic.state.mode == control.TRACK
    assert logic.dlf.accumulator == PRESET["accumulator"]
    outputs = logic.outputs()
    assert (outputs.coarse, outputs.prop, outputs.dac, outputs.fine) == (11, 4, 55, 119)


def test_replay_moves_the_code_against_the_bit():
    down = loop_compare.replay(loop_compare.twin(PRESET), [1] * 300, 300)
    up = loop_compare.replay(loop_compare.twin(PRESET), [0] * 300, 300)
    assert np.mean([codes.fine for codes in down[-50:]]) < 119
    assert np.mean([codes.fine for codes in up[-50:]]) > 120


def model_errors(dco, offsets, error=0.0, bb=0):
    tuned = loop_compare.calibrated(dco, 11, 119.3, 4, TARGET)
    logic = loop_compare.twin(PRESET)
    loop_compare.replay(logic, [0, 1] * 5, 10)
    return loop_compare.model_run(tuned, Detector(0.0, 0.0), 14, logic, bb, error, offsets, len(offsets), 11)


def test_model_run_holds_lock_and_starts_at_the_given_error(dco):
    errors = model_errors(dco, np.zeros(30), error=-6e-12)
    assert errors[0] == pytest.approx(-6e-12, abs=1e-15)
    assert np.max(np.abs(errors)) < 25e-12


def test_model_run_recovers_a_phase_step_of_either_sign(dco):
    late = model_errors(dco, np.concatenate([[0.0], np.full(20, 40e-12)]))
    early = model_errors(dco, np.concatenate([[0.0], np.full(20, -40e-12)]))
    assert late[1] < -30e-12 and early[1] > 30e-12
    assert abs(late[-1]) < abs(late[1]) / 2
    assert abs(early[-1]) < abs(early[1]) / 2
    assert late[7] > late[1] + 10e-12 and early[7] < early[1] - 10e-12


def test_model_run_refuses_offsets_that_do_not_start_at_zero(dco):
    with pytest.raises(ValueError):
        model_errors(dco, np.full(5, 1e-12))


def test_model_run_refuses_a_table_of_another_dac_code(dco):
    other = Dco({**dco.table, "dac": 64})
    with pytest.raises(ValueError):
        model_errors(other, np.zeros(5))


def test_reference_offsets_of_a_frequency_step():
    edges = np.concatenate([PERIOD * np.arange(5), 4 * PERIOD + PERIOD / 1.001 * np.arange(1, 4)])
    offsets = loop_compare.reference_offsets(edges, 3, 5)
    assert offsets[:2] == pytest.approx([0.0, 0.0], abs=1e-18)
    assert offsets[2:] == pytest.approx([-PERIOD * 0.001 / 1.001 * k for k in (1, 2, 3)], abs=1e-18)
    with pytest.raises(ValueError):
        loop_compare.reference_offsets(edges, 5, 5)
