import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dco  # noqa: E402
import decks  # noqa: E402
from plot_tuning import read_table  # noqa: E402

ENDS = (1.2e9, 400e6)


def bands(top=1e9, coarse_step=0.03, fine_step=4e-4, pb_step=3e-4):
    """A DCO whose period grows linearly with the bank codes, in place of decks.frequencies."""
    asked = []

    def frequencies(header, netlist, folder, runs, **options):
        asked.append((runs, options))
        return [top / (1 + coarse_step * codes.coarse + fine_step * codes.fine) * (1 + pb_step * codes.pb)
                for codes, _ in runs]
    return frequencies, asked


@pytest.fixture
def dco_model(monkeypatch):
    def install(**kwargs):
        frequencies, asked = bands(**kwargs)
        monkeypatch.setattr(decks, "frequencies", frequencies)
        return asked
    return install


# predicted period

def test_predicted_period_at_the_survey_codes_and_between():
    assert dco.predicted_period(ENDS, 0, 0) == pytest.approx(1 / 1.2e9)
    assert dco.predicted_period(ENDS, 31, 255) == pytest.approx(1 / 400e6)
    share = (10 + dco.FINE_SPAN_STEPS * 51 / 255) / (31 + dco.FINE_SPAN_STEPS)
    expected = 1 / 1.2e9 + share * (1 / 400e6 - 1 / 1.2e9)
    assert dco.predicted_period(ENDS, 10, 51) == pytest.approx(expected, rel=1e-12)


def test_predicted_period_grows_with_either_code():
    assert dco.predicted_period(ENDS, 11, 0) > dco.predicted_period(ENDS, 10, 0)
    assert dco.predicted_period(ENDS, 10, 1) > dco.predicted_period(ENDS, 10, 0)


def test_predicted_period_refuses_swapped_or_garbled_ends_and_codes():
    with pytest.raises(ValueError):
        dco.predicted_period((400e6, 1.2e9), 0, 0)
    with pytest.raises(ValueError):
        dco.predicted_period((float("nan"), 400e6), 0, 0)
    with pytest.raises(ValueError):
        dco.predicted_period((1.2e9, 0.0), 0, 0)
    with pytest.raises(ValueError):
        dco.predicted_period(ENDS, 32, 0)
    with pytest.raises(ValueError):
        dco.predicted_period(ENDS, 0, 256)
    with pytest.raises(ValueError):
        dco.predicted_period((1.2e9,), 0, 0)


def test_nearest_band_picks_the_code_closest_to_the_target():
    hz = [1 / dco.predicted_period(ENDS, coarse, 128) for coarse in range(32)]
    assert dco.nearest_band(ENDS, hz[7] * 1.001) == 7
    assert dco.nearest_band(ENDS, hz[7] * 0.999) == 7
    assert dco.nearest_band(ENDS, (hz[7] + hz[8]) / 2 + 1e3) == 7
    assert dco.nearest_band(ENDS, (hz[7] + hz[8]) / 2 - 1e3) == 8
    assert dco.nearest_band(ENDS, 2e9) == 0
    assert dco.nearest_band(ENDS, 1e8) == 31


# window timing

def test_segment_window_holds_its_cycles_with_margin():
    segment = dco.Segment(decks.Codes(), 1e-9, 10)
    assert segment.length == pytest.approx((dco.SKIP + 10 + 1) * dco.MARGIN * 1e-9)
    assert segment.slowest == pytest.approx(1 / (dco.MARGIN * 1e-9))
    # decks sizes each window as (skip + cycles + 1) / slowest
    assert (dco.SKIP + segment.cycles + 1) / segment.slowest == pytest.approx(segment.length)


def test_band_segments_order_and_pb_windows():
    segments, extra = dco.band_segments(ENDS, 51, 12)
    codes = [(item.codes.coarse, item.codes.fine) for item in segments[:4]]
    assert codes == [(0, 0), (0, 255), (1, 0), (1, 255)]
    assert len(segments) == 64
    assert {item.codes.dac for item in segments + extra} == {51}
    assert [item.codes.pb for item in extra] == [0, 0, 1, 0]
    assert {(item.codes.coarse, item.codes.fine, item.cycles) for item in extra} == {(12, 128, dco.PB_CYCLES)}
    assert segments[1].period > segments[0].period


def test_split_balances_time_points_and_keeps_extra_with_its_band():
    segments, extra = dco.band_segments(ENDS, 51, 12)
    groups = dco.split(segments, extra)
    assert sorted(map(id, groups[0] + groups[1])) == sorted(map(id, segments + extra))
    holder = [group for group in groups if any(item is extra[0] for item in group)]
    assert len(holder) == 1 and all(any(item is pb for item in holder[0]) for pb in extra)
    nearest = min(segments, key=lambda item: abs(item.period - extra[0].period))
    assert any(item is nearest for item in holder[0])

    def cost(group):
        return sum(item.length for item in group) / min(item.period for item in group)
    costs = [cost(group) for group in groups]
    assert max(costs) < 1.2 * min(costs)


def test_split_puts_extra_on_either_side_by_period():
    short = [dco.Segment(decks.Codes(coarse=0), 1e-9)]
    long = [dco.Segment(decks.Codes(coarse=31), 3e-9)]
    near_long = [dco.Segment(decks.Codes(coarse=31, pb=1), 2.9e-9)]
    near_short = [dco.Segment(decks.Codes(coarse=0, pb=1), 1.1e-9)]
    assert dco.split(short + long, near_long)[1] == long + near_long
    assert dco.split(long + short, near_long)[0] == long + near_long
    assert dco.split(short + long, near_short)[0] == short + near_short
    assert dco.split(long + short, near_short)[1] == short + near_short


def test_split_refuses_too_few_segments():
    with pytest.raises(ValueError):
        dco.split([dco.Segment(decks.Codes(), 1e-9)], [dco.Segment(decks.Codes(pb=1), 1e-9)])
    with pytest.raises(ValueError):
        dco.split([dco.Segment(decks.Codes(), 1e-9)] * 2, [])


# band ends through the sweeps

def test_band_ends_sorts_fine_ends_and_pb_levels(dco_model):
    asked = dco_model()
    fine_min, fine_max, (fast, slow) = dco.band_ends("h", "n", "f", 51, ENDS, 12)
    assert fine_max[3] == pytest.approx(1e9 / (1 + 0.03 * 3))
    assert fine_min[3] == pytest.approx(1e9 / (1 + 0.03 * 3 + 4e-4 * 255))
    assert np.all(fine_max > fine_min)
    middle = 1e9 / (1 + 0.03 * 12 + 4e-4 * 128)
    assert slow == pytest.approx(middle)
    assert fast == pytest.approx(middle * (1 + 3e-4))

    assert len(asked) == 2
    for runs, options in asked:
        assert options["node"] == dco.RING and options["exact"] is True
        assert len(options["cycles"]) == len(options["slowest"]) == len(runs)
        shortest = 1 / (max(options["slowest"]) * dco.MARGIN)
        assert options["step"] == pytest.approx(shortest / dco.STEPS_PER_CYCLE)
    assert sum(len(runs) for runs, _ in asked) == 68


def test_pb_levels_take_the_mean_of_the_low_windows_around_the_high_one():
    fast, slow = dco.pb_levels([600e6, 650e6, 650.3e6, 650.1e6])
    assert fast == pytest.approx(650.3e6)
    assert slow == pytest.approx(650.05e6)


def test_pb_levels_refuse_a_slower_high_level_or_garbled_windows():
    with pytest.raises(ValueError):
        dco.pb_levels([650e6, 650.2e6, 650e6, 650.2e6])
    with pytest.raises(ValueError):
        dco.pb_levels([650e6, 650e6, 650.2e6])
    with pytest.raises(ValueError):
        dco.pb_levels([650e6, 650e6, 650.2e6, 650e6, 650e6])
    with pytest.raises(ValueError):
        dco.pb_levels([650e6, float("nan"), 650.2e6, 650e6])


# figures

def test_step_ppm_known_answer_and_sign():
    assert dco.step_ppm(648.1e6, 647.9e6) == pytest.approx(1e6 * 0.2 / 648, rel=1e-9)
    assert dco.step_ppm(647.9e6, 648.1e6) == pytest.approx(-1e6 * 0.2 / 648, rel=1e-9)


def test_fine_lsb_known_answer_in_the_chosen_band():
    fine_max = np.array([700e6, 660e6, 620e6])
    fine_min = np.array([680e6, 640e6 - 2.55e6 * 4, 600e6])
    assert dco.fine_lsb_ppm(fine_min, fine_max, 1, 650e6) == pytest.approx(1e6 * 30.2e6 / 255 / 650e6)
    assert dco.fine_lsb_ppm(fine_min, fine_max, 0, 650e6) == pytest.approx(1e6 * 20e6 / 255 / 650e6)


def test_fine_lsb_refuses_swapped_ends_or_a_bad_reference():
    with pytest.raises(ValueError):
        dco.fine_lsb_ppm(np.array([700e6]), np.array([680e6]), 0, 650e6)
    with pytest.raises(ValueError):
        dco.fine_lsb_ppm(np.array([680e6]), np.array([700e6]), 0, 0.0)
    with pytest.raises(ValueError):
        dco.fine_lsb_ppm(np.array([float("nan")]), np.array([700e6]), 0, 650e6)


def test_table_holds_fine_0_as_the_top_of_each_band(tmp_path):
    fine_max = 1e9 - 10e6 * np.arange(32)
    fine_min = fine_max - 25e6
    dco.write_table(tmp_path / "dco_table.csv", fine_min, fine_max)
    curves = read_table(tmp_path / "dco_table.csv")
    assert curves[0] == pytest.approx(list(fine_max / 1e6))
    assert curves[255] == pytest.approx(list(fine_min / 1e6))


def test_table_reader_refuses_missing_or_garbled_tables(tmp_path):
    with pytest.raises(SystemExit):
        read_table(tmp_path / "dco_table.csv")
    (tmp_path / "dco_table.csv").write_text("coarse,fine,f_hz\n0,0,7.0e8\n0,255,six\n")
    with pytest.raises(SystemExit):
        read_table(tmp_path / "dco_table.csv")
    (tmp_path / "dco_table.csv").write_text("coarse,fine,f_hz\n0,0,7.0e8\n0,255,6.9e8\n")
    with pytest.raises(SystemExit):
        read_table(tmp_path / "dco_table.csv")


# per-run window settings in decks

def test_per_run_values_from_one_value_or_one_per_run():
    assert decks.per_run("cycles", 7, 3) == [7, 7, 7]
    assert decks.per_run("slowest", np.float64(4e8), 2) == [4e8, 4e8]
    assert decks.per_run("cycles", [7, 28], 2) == [7, 28]
    with pytest.raises(ValueError):
        decks.per_run("cycles", [7, 28], 3)
