import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dco  # noqa: E402
import decks  # noqa: E402
import trim  # noqa: E402
from plot_tuning import read_table  # noqa: E402

TABLE = {2: 1.0e9, 10: 800e6, 18: 650e6, 26: 550e6, 31: 500e6}


def linear_bands(top=1e9, coarse_step=0.03, fine_step=4e-4, unit_step=1e-4):
    """decks.windows for a DCO whose period grows linearly with the bank codes, and
    whose proportional units speed it up by UNIT_STEP each with pb high."""
    asked = []

    def windows(header, netlist, folder, runs, **options):
        asked.append((runs, options))
        return [decks.Window(top / (1 + coarse_step * codes.coarse + fine_step * codes.fine) * (1 + unit_step * codes.prop * codes.pb),
                             {}) for codes, _ in runs]
    return windows, asked


@pytest.fixture
def dco_model(monkeypatch):
    def install(**kwargs):
        windows, asked = linear_bands(**kwargs)
        monkeypatch.setattr(decks, "windows", windows)
        return asked
    return install


# window sizing

def test_predicted_period_counts_fine_codes_as_coarse_steps():
    period = trim.period_model(TABLE)
    assert dco.predicted_period(period, 10, 128) == pytest.approx(1 / 800e6)
    assert dco.predicted_period(period, 10, 255) == pytest.approx(period(10 + dco.FINE_SPAN_STEPS * 127 / 255))
    assert dco.predicted_period(period, 10, 0) < dco.predicted_period(period, 10, 255)
    with pytest.raises(ValueError):
        dco.predicted_period(period, 32, 0)
    with pytest.raises(ValueError):
        dco.predicted_period(period, 0, 256)


def test_band_spans_order_and_codes():
    spans = dco.band_spans(trim.period_model(TABLE), 51, range(3, 5), 4)
    assert [span.tag for span in spans] == [(3, 0), (3, 255), (4, 0), (4, 255)]
    assert {span.codes.dac for span in spans} == {51}
    assert spans[1].hz < spans[0].hz


def test_groups_cover_every_coarse_code_once():
    codes = [code for first, last in dco.GROUPS for code in range(first, last + 1)]
    assert codes == list(range(32))


# band ends through the windows

def test_band_ends_sorts_fine_ends_at_the_band_step(dco_model):
    asked = dco_model()
    fine_min, fine_max = dco.band_ends("h", "n", "f", trim.period_model(TABLE), 51, 4)
    assert fine_max[3] == pytest.approx(1e9 / (1 + 0.03 * 3))
    assert fine_min[3] == pytest.approx(1e9 / (1 + 0.03 * 3 + 4e-4 * 255))
    assert np.all(fine_max > fine_min)

    assert len(asked) == len(dco.GROUPS)
    for runs, options in asked:
        assert options["node"] == ("a_p", "a_n") and options["exact"] is True and options["buffer"] is False
        fastest = max(options["slowest"]) * trim.MARGIN
        assert options["step"] == pytest.approx(1 / (trim.STEPS_PER_CYCLE * fastest))
    assert sum(len(runs) for runs, _ in asked) == 64


def test_band_ends_at_a_slow_trim_code_size_their_windows_from_it(monkeypatch):
    # a ring at 0.7 of the table's speed gives fewer edges than a window sized at code 64 counts on
    def windows(header, netlist, folder, runs, **options):
        found = []
        for (codes, _), slowest in zip(runs, options["slowest"]):
            hz = 0.7e9 / (1 + 0.03 * codes.coarse + 4e-4 * codes.fine)
            if hz < slowest:
                raise ValueError("2 rising edges after skipping 1, 3 needed")
            found.append(decks.Window(hz, {}))
        return found
    monkeypatch.setattr(decks, "windows", windows)
    period = trim.period_model({code: 1e9 / (1 + 0.03 * code + 4e-4 * 128) for code in (4, 16, 28)})

    with pytest.raises(ValueError):
        dco.band_ends("h", "n", "f", period, 120, 4)
    fine_min, fine_max = dco.band_ends("h", "n", "f", period, 120, 4, speed=0.7)
    assert fine_max[0] == pytest.approx(0.7e9)
    assert fine_min[31] == pytest.approx(0.7e9 / (1 + 0.03 * 31 + 4e-4 * 255))


def test_band_spans_scale_by_the_speed_and_refuse_a_bad_one():
    period = trim.period_model(TABLE)
    plain = dco.band_spans(period, 120, [10], 4)
    slow = dco.band_spans(period, 120, [10], 4, speed=0.5)
    fast = dco.band_spans(period, 120, [10], 4, speed=1.25)
    for one, two, three in zip(plain, slow, fast):
        assert two.hz == pytest.approx(0.5 * one.hz)
        assert three.hz == pytest.approx(1.25 * one.hz)
    for speed in (0.0, -0.7, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            dco.band_spans(period, 120, [10], 4, speed=speed)


def test_band_ends_of_a_sample_take_the_coarser_step(dco_model):
    asked = dco_model()
    dco.band_ends("h", "n", "f", trim.period_model(TABLE), 64, 2, skip=0, steps=dco.SAMPLE_STEPS_PER_CYCLE)
    for runs, options in asked:
        fastest = max(options["slowest"]) * trim.MARGIN
        assert options["step"] == pytest.approx(1 / (dco.SAMPLE_STEPS_PER_CYCLE * fastest))
        assert set(options["skip"]) == {0}


def test_pb_windows_run_alone_at_the_trim_step(dco_model):
    asked = dco_model()
    band = trim.Band(14, 12, hz=1e9 / (1 + 0.03 * 12 + 4e-4 * 128))
    fast, slow = dco.pb_levels(dco.pb_frequencies("h", "n", "f", band, 51, 3))
    assert slow == pytest.approx(band.hz)
    assert fast == pytest.approx(band.hz * (1 + 3e-4))

    [(runs, options)] = asked
    assert [codes.pb for codes, _ in runs] == [0, 0, 1, 0]
    assert {codes.dac for codes, _ in runs} == {51}
    assert {codes.prop for codes, _ in runs} == {3}
    assert options["step"] == pytest.approx(1 / (trim.STEPS_PER_CYCLE * band.hz))


def test_pb_spans_switch_the_units_they_are_given():
    band = trim.Band(14, 12, hz=700e6)
    spans = dco.pb_spans(band, 51, 5)
    assert [span.codes.pb for span in spans] == [0, 0, 1, 0]
    assert {span.codes.prop for span in spans} == {5}
    assert {span.codes.coarse for span in spans} == {12}


def test_pb_levels_take_the_mean_of_the_low_windows_around_the_high_one():
    fast, slow = dco.pb_levels([650e6, 650.3e6, 650.1e6])
    assert fast == pytest.approx(650.3e6)
    assert slow == pytest.approx(650.05e6)


def test_pb_levels_refuse_a_slower_high_level_or_garbled_windows():
    with pytest.raises(ValueError):
        dco.pb_levels([650.2e6, 650e6, 650.2e6])
    with pytest.raises(ValueError):
        dco.pb_levels([650e6, 650.2e6])
    with pytest.raises(ValueError):
        dco.pb_levels([650e6, 650.2e6, 650e6, 650e6])
    with pytest.raises(ValueError):
        dco.pb_levels([650e6, float("nan"), 650e6])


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


# window plan in decks

def test_per_run_values_from_one_value_or_one_per_run():
    assert decks.per_run("cycles", 7, 3) == [7, 7, 7]
    assert decks.per_run("slowest", np.float64(4e8), 2) == [4e8, 4e8]
    assert decks.per_run("cycles", [7, 28], 2) == [7, 28]
    with pytest.raises(ValueError):
        decks.per_run("cycles", [7, 28], 3)


def test_plan_places_settles_and_windows_in_order():
    runs = [(decks.Codes(dac=40), None), (decks.Codes(dac=41), None), (decks.Codes(dac=41, step=3), None)]
    times = decks.plan(runs, [4, 8, 8], [1, 2, 2], [1e9, 5e8, 5e8], 20e-9, 15e-9, 10e-9)
    assert times.begins[0] == pytest.approx(20e-9)
    assert times.lengths == pytest.approx([6e-9, 22e-9, 22e-9])
    assert times.changes == pytest.approx([26e-9, 63e-9])
    assert times.begins[1] == pytest.approx(41e-9)
    assert times.begins[2] == pytest.approx(73e-9)
    assert times.stop == pytest.approx(95e-9)


def test_a_ramp_needs_no_settle_where_it_continues_the_run_before():
    runs = [(decks.Codes(), 1.745), (decks.Codes(), (1.745, 1.755)), (decks.Codes(), (1.755, 1.765)),
            (decks.Codes(), (1.77, 1.78))]
    assert decks.settle_times(runs, 15e-9, 10e-9) == [0.0, 0.0, 0.0, 10e-9]


def test_ramped_supply_points_follow_the_windows():
    runs = [(decks.Codes(), None), (decks.Codes(), 1.745), (decks.Codes(), (1.745, 1.755))]
    lines = decks.stepped_sources(runs, [10e-9, 30e-9], 1.8, windows=[(0, 10e-9), (20e-9, 30e-9), (30e-9, 40e-9)])
    supply = next(line for line in lines if line.startswith("vsup"))
    values = [float(item) for item in supply[supply.index("(") + 1:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[0] == (0.0, 1.8)
    assert (10e-9, 1.8) in points and (10.1e-9, 1.745) in points
    assert points[-1] == (40e-9, 1.755)
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


def test_a_ramp_without_window_times_is_refused():
    with pytest.raises(ValueError):
        decks.stepped_sources([(decks.Codes(), (1.7, 1.8))], [], 1.8)
