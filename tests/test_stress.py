import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.loop import LOCK_ERROR  # noqa: E402
from model.plant import REFERENCE_HZ  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("stress_bench", ROOT / "benches" / "stress.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stress = load_bench()


def write_tables(folder, noise=None, detector=None):
    shutil.copy(CASES / "dco_tt.toml", folder / "dco_table.toml")
    (folder / "dco_noise.csv").write_text(
        noise or "# generated\nfrequency_hz,s_y_per_hz\n1.0e3,1.0e-16\n1.0e9,1.0e-18\n")
    (folder / "detector.csv").write_text(detector or "# generated\noffset_s,width_s\n0.5e-12,11.0e-12\n")
    return folder


def test_firings_count_starts_inside_only():
    boost = [0, 1, 1, 0, 1, 0, 0, 1, 1]
    inside = [1, 1, 1, 1, 0, 0, 1, 1, 1]
    assert stress.firings(boost, inside) == 2
    # a term already on when lock rises did not start in lock
    assert stress.firings(boost, [0, 0, 1, 1, 1, 1, 1, 1, 1]) == 2
    assert stress.firings([1, 1, 0, 0], [1, 1, 1, 1]) == 1


def test_runs_are_counted_exactly():
    bb = [1] * 32 + [0] * 5 + [1] * 57 + [0]
    assert stress.runs(bb, [1] * len(bb)) == [32, 5, 57, 1]
    # a run cut by the edge of the cycles counts its part inside
    inside = [0] * 10 + [1] * 30 + [0] * 55
    assert stress.runs(bb, inside) == [22, 5, 3]
    assert stress.runs(bb, [0] * len(bb)) == []


def test_slips_count_steps_other_than_one():
    count = [5, 6, 7, 7, 8, 10, 11]
    assert stress.slips(count, [1] * 7) == 2
    assert stress.slips(count, [1, 1, 1, 0, 1, 0, 1]) == 0
    assert stress.slips(count, [0, 0, 0, 1, 0, 1, 0]) == 2


def test_false_lock_needs_the_whole_span_within_the_bound():
    span = 8
    error = np.full(40, 0.5 * LOCK_ERROR)
    lock = np.zeros(40)
    lock[20:] = 1
    assert stress.false_locks(lock, error, span) == 0

    swung = error.copy()
    swung[12] = 1.01 * LOCK_ERROR
    assert stress.false_locks(lock, swung, span) == 1
    swung[12] = -1.01 * LOCK_ERROR
    assert stress.false_locks(lock, swung, span) == 1
    # just before the span it does not count
    swung[12], swung[11] = 0.0, 2 * LOCK_ERROR
    assert stress.false_locks(lock, swung, span) == 0

    missing = error.copy()
    missing[19] = np.nan
    assert stress.false_locks(lock, missing, span) == 1

    # lock asserted before a whole span has passed, and a second assertion
    early = np.zeros(40)
    early[4:10] = 1
    early[30:] = 1
    assert stress.false_locks(early, error, span) == 1


def test_largest_error_counts_a_missing_edge():
    assert stress.largest([1e-12, -3e-12, 2e-12]) == pytest.approx(3e-12)
    assert stress.largest([1e-12, np.nan]) == np.inf
    assert np.isnan(stress.largest([]))


def test_counting_refuses_garbled_sequences():
    with pytest.raises(ValueError):
        stress.firings([0, 2, 1], [1, 1, 1])
    with pytest.raises(ValueError):
        stress.runs([0, 1, 1], [1, 1])
    with pytest.raises(ValueError):
        stress.false_locks([0, 1, 1], [0.0, 0.0])
    with pytest.raises(ValueError):
        stress.slips([1, 2, np.nan], [1, 1, 1])


def test_walk_grows_by_its_rms_each_reference_cycle():
    rng = np.random.default_rng(1)
    increments = stress.walk_noise(3e-12).increments(2 * 40000, REFERENCE_HZ, rng).reshape(-1, 2).sum(axis=1)
    assert np.std(increments) == pytest.approx(3e-12, rel=0.03)


def test_tables_load_and_refuse_missing_or_garbled_files(tmp_path):
    dco, noise, detector = stress.load_tables(write_tables(tmp_path))
    assert detector.offset == pytest.approx(0.5e-12)
    assert detector.width == pytest.approx(11e-12)
    assert noise.spectrum(1e3) == pytest.approx(1e-16)

    (tmp_path / "detector.csv").unlink()
    with pytest.raises(FileNotFoundError):
        stress.load_tables(tmp_path)
    write_tables(tmp_path, detector="offset_s,width\n0.5e-12,11e-12\n")
    with pytest.raises(ValueError):
        stress.load_tables(tmp_path)
    write_tables(tmp_path, noise="frequency_hz,s_y_per_hz\n1.0e3,nan\n1.0e9,1.0e-18\n")
    with pytest.raises(ValueError):
        stress.load_tables(tmp_path)
    write_tables(tmp_path, detector="offset_s,width_s\n0.5e-12\n")
    with pytest.raises(ValueError):
        stress.load_tables(tmp_path)


def test_tone_is_centred_on_the_tables_own_supply(tmp_path):
    dco, _, _ = stress.load_tables(write_tables(tmp_path))
    low = stress.Dco({**dco.table, "rail": dco.rail - 0.09})
    for table in (dco, low):
        pushed = stress.pushed(table, 1)
        supply = stress.supply_tone(4, 12e6, stress.nominal_supply(table))
        rail = pushed.rail_voltage(supply[0], 0b01)
        assert supply[0] == pytest.approx(table.rail + table.rail_levels[0b01])
        assert pushed.gain(64, rail, table.temperature) == pytest.approx(table.gain(64), rel=1e-9)
        # a quarter of the tone's period later the supply is 10 mV up, 0.2 * 10 / 1800 faster
        rail = pushed.rail_voltage(supply[1], 0b01)
        assert pushed.gain(64, rail, table.temperature) / table.gain(64) == pytest.approx(
            1 + 0.2 * 0.010 / supply[0], rel=2e-4)


def test_a_start_without_a_tone_locks_with_no_false_lock(tmp_path):
    dco, noise, detector = stress.load_tables(write_tables(tmp_path))
    found = stress.tone_run(dco, noise, detector, 300e3, 1, seed=1, cycles=2400, volts=0.0)
    assert found["first"] is not None and found["held"]
    assert found["false"] == 0 and found["slips"] == 0
