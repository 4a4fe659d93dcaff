import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from decks import Codes, settle_times, window_mean  # noqa: E402


def sign_search(differences, codes=128):
    """The trim logic's own order, against which the testbenches' shortcut is checked.

    DIFFERENCES takes a list of codes and returns their differences. Both end
    codes come first; ends of one sign fail and keep the end with the smaller
    difference, otherwise a binary search keeps the bracketing code with the
    smaller difference.
    """
    low, high = 0, codes - 1
    low_difference, high_difference = differences([low, high])
    if np.sign(low_difference) == np.sign(high_difference):
        return (low, True) if abs(low_difference) <= abs(high_difference) else (high, True)
    while high - low > 1:
        middle = (low + high) // 2
        (difference,) = differences([middle])
        if difference == 0:
            return middle, False
        if np.sign(difference) == np.sign(low_difference):
            low, low_difference = middle, difference
        else:
            high, high_difference = middle, difference
    return (low, False) if abs(low_difference) <= abs(high_difference) else (high, False)


def recorder(difference):
    """A differences() stand-in that logs every code it is asked for."""
    asked = []

    def differences(codes):
        asked.extend(codes)
        return [difference(code) for code in codes]

    return differences, asked


# sign search

@pytest.mark.parametrize("null", [0.4, 17.4, 63.2, 64.7, 101.3, 126.6])
@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_search_finds_the_code_nearest_the_sign_change(null, slope):
    differences, asked = recorder(lambda code: slope * (code - null))
    code, fail = sign_search(differences)
    assert not fail
    assert code == round(null)
    assert asked[:2] == [0, 127]
    assert len(asked) <= 9


def test_search_keeps_the_nearer_code_of_the_bracket():
    differences, _ = recorder(lambda code: 3.0 * (code - 40.8))
    assert sign_search(differences) == (41, False)
    differences, _ = recorder(lambda code: 3.0 * (code - 40.2))
    assert sign_search(differences) == (40, False)


def test_search_fails_when_the_ends_agree_and_keeps_the_smaller_end():
    differences, asked = recorder(lambda code: 5.0 + 0.1 * code)
    assert sign_search(differences) == (0, True)
    assert asked == [0, 127]
    differences, asked = recorder(lambda code: -5.0 - 0.1 * (127 - code))
    assert sign_search(differences) == (127, True)
    assert asked == [0, 127]


def test_search_stops_on_an_exact_zero():
    differences, asked = recorder(lambda code: float(code - 63))
    assert sign_search(differences) == (63, False)
    assert asked == [0, 127, 63]


# window mean

def test_window_mean_of_a_ramp_and_a_step():
    t = np.linspace(0, 10e-9, 101)
    assert window_mean(t, 2 * t / 10e-9, 2e-9, 6e-9) == pytest.approx(0.8)
    step = np.where(t < 5e-9, 1.0, 3.0)
    assert window_mean(t, step, 3e-9, 7e-9) == pytest.approx(2.0, abs=0.03)


def test_window_mean_refuses_a_window_outside_or_garbled_input():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        window_mean(t, np.ones(11), 5e-9, 12e-9)
    with pytest.raises(ValueError):
        window_mean(t, np.ones(11), 6e-9, 5e-9)
    with pytest.raises(ValueError):
        window_mean(t, np.ones(10), 1e-9, 5e-9)
    with pytest.raises(ValueError):
        window_mean(t[::-1], np.ones(11), 1e-9, 5e-9)


# settle times

def test_settle_follows_what_changed():
    runs = [(Codes(dac=40, step=3), None), (Codes(dac=40, step=0), None), (Codes(dac=41, step=3), None),
            (Codes(dac=41, step=3), None), (Codes(dac=41, step=3), 1.81), (Codes(dac=41, step=3, fine=90), 1.81)]
    assert settle_times(runs, 50e-9, 20e-9) == [0.0, 20e-9, 50e-9, 0.0, 20e-9, 0.0]
    assert settle_times(runs, 20e-9, 50e-9) == [0.0, 50e-9, 20e-9, 0.0, 50e-9, 0.0]


# trim from windows

from decks import Window  # noqa: E402
import decks  # noqa: E402
import trim  # noqa: E402


def fake_dco(monkeypatch, nulls, slope=0.15e6, levels=None):
    """decks.windows for a DCO whose f_upper - f_lower is SLOPE * (null - code), null by coarse code."""
    calls = []

    def windows(header, netlist, folder, runs, **options):
        calls.append((options["name"], runs, options))
        result = []
        for codes, supply in runs:
            rail = {0b11: 1.78, 0b01: 1.757, 0b00: 1.735}[codes.step]
            difference = slope * (nulls(codes.coarse) - codes.dac)
            hz = 650e6 - 1e6 * codes.coarse + difference * (rail - 1.757) / 0.045
            result.append(Window(hz, {"vrail": rail}))
        return result

    monkeypatch.setattr(decks, "windows", windows)
    return calls


def test_logic_code_keeps_the_nearer_code_of_a_changing_pair():
    assert trim.logic_code({40: 3.0, 41: -1.0}) == (41, False)
    assert trim.logic_code({41: -1.0, 40: 0.5}) == (40, False)
    assert trim.logic_code({40: 1.0, 42: -1.0}) is None
    assert trim.logic_code({12: 0.0, 13: -2.0}) == (12, False)


def test_placed_code_decides_a_changing_pair_as_the_logic_does():
    assert trim.placed_code({40: 3e5, 41: -1e5}, -4e5) == (41, False)
    assert trim.placed_code({41: -1e5, 40: 0.5e5}, -4e5) == (40, False)
    assert trim.placed_code({0: 2e5, 127: 5e5}, -1e5) == (0, True)


def test_placed_code_from_one_code_within_reach():
    assert trim.placed_code({50: 90e3}, -150e3) == (51, False)
    assert trim.placed_code({50: -90e3}, -150e3) == (49, False)
    assert trim.placed_code({50: 60e3}, -150e3) == (50, False)
    # a tie keeps the lower code, as the logic does
    assert trim.placed_code({50: 75e3}, -150e3) == (50, False)
    # half the slope places the null twice as far
    assert trim.placed_code({50: 120e3}, -300e3) == (50, False)
    assert trim.placed_code({50: 120e3}, -150e3) == (51, False)
    assert trim.placed_code({50: 200e3}, -150e3) is None
    assert trim.placed_code({50: -200e3}, -150e3) is None
    assert trim.placed_code({50: 200e3, 49: 340e3}, -150e3) is None


def test_placed_code_inside_a_narrow_bracket_either_order():
    assert trim.placed_code({50: 300e3, 52: -100e3}, -150e3) == (51, False)
    assert trim.placed_code({52: -100e3, 50: 300e3}, -150e3) == (51, False)
    assert trim.placed_code({50: 100e3, 52: -300e3}, -150e3) == (50, False)
    assert trim.placed_code({50: 300e3, 52: -500e3}, -150e3) == (51, False)
    assert trim.placed_code({50: 100e3, 53: -350e3}, -150e3) is None


def test_placed_code_leaves_a_null_past_the_ends_to_the_end_codes():
    assert trim.placed_code({127: 100e3}, -150e3) is None
    assert trim.placed_code({126: 200e3}, -150e3) is None
    assert trim.placed_code({0: -100e3}, -150e3) is None
    assert trim.placed_code({127: -100e3}, -150e3) == (126, False)
    assert trim.placed_code({0: 60e3}, -150e3) == (0, False)
    assert trim.placed_code({126: 2e6, 127: 1.9e6, 0: 9e6}, -150e3) == (127, True)


def test_placed_code_refuses_garbled_input():
    assert trim.placed_code({}, -150e3) is None
    with pytest.raises(ValueError):
        trim.placed_code({50: float("nan")}, -150e3)
    with pytest.raises(ValueError):
        trim.placed_code({50: 90e3}, 150e3)
    with pytest.raises(ValueError):
        trim.placed_code({50: 90e3}, float("nan"))


def test_logic_code_fails_when_both_ends_agree():
    assert trim.logic_code({0: 2.0, 1: 1.8, 127: 5.0}) == (0, True)
    assert trim.logic_code({0: -9.0, 127: -2.0, 126: -2.1}) == (127, True)
    assert trim.logic_code({0: 2.0, 127: -2.0}) is None


def test_logic_code_agrees_with_the_binary_search():
    for null in (0.3, 17.6, 54.5, 54.51, 101.2):
        table = {code: 0.2 * (null - code) for code in range(128)}
        searched = sign_search(lambda codes: [table[code] for code in codes])
        assert trim.logic_code({code: table[code] for code in (int(null), int(null) + 1)}) == searched


def test_interpolated_null_between_and_beyond_the_codes():
    assert trim.interpolated_null({32: 2.0, 64: -2.0, 96: -6.0}) == pytest.approx(48.0)
    assert trim.interpolated_null({96: -6.0, 64: -2.0, 32: 2.0}) == pytest.approx(48.0)
    assert trim.interpolated_null({32: 6.0, 64: 2.0}) == pytest.approx(80.0)
    assert trim.interpolated_null({0: -1.0, 32: -3.0}) == 0.0
    with pytest.raises(ValueError):
        trim.interpolated_null({32: 2.0})
    with pytest.raises(ValueError):
        trim.interpolated_null({32: 2.0, 64: float("nan")})


def test_searched_band_is_the_last_code_still_faster():
    period = trim.period_model({2: 1.2e9, 10: 900e6, 18: 700e6, 26: 560e6, 31: 500e6})
    target = 672e6
    band = trim.searched_band(period, target)
    assert 1 / period(band) > target > 1 / period(band + 1)
    assert trim.searched_band(period, 2e9) == 0
    assert trim.searched_band(period, 100e6) == 31


def test_period_model_extends_past_the_ends_and_refuses_a_falling_period():
    period = trim.period_model({2: 1e9, 10: 1 / 1.4e-9})
    assert period(0) == pytest.approx(0.9e-9)
    assert period(6) == pytest.approx(1.2e-9)
    assert period(12) == pytest.approx(1.5e-9)
    with pytest.raises(ValueError):
        trim.period_model({2: 1e9, 10: 1.2e9})


def test_bands_follow_the_ratio():
    table = {2: 1.2e9, 10: 900e6, 18: 700e6, 26: 560e6, 31: 500e6}
    bands = trim.bands_for(table, (12, 15))
    assert bands[0].coarse > bands[1].coarse
    assert [band.ratio for band in bands] == [12, 15]


def test_search_finds_each_bands_code_and_runs_the_extra_at_it(monkeypatch, tmp_path):
    calls = fake_dco(monkeypatch, lambda coarse: 40.3 + 0.8 * coarse)
    bands = [trim.Band(12, 20, hz=576e6), trim.Band(13, 17, hz=624e6), trim.Band(15, 12, hz=720e6)]
    swept = []

    def extra(band, code):
        swept.append((band.ratio, code))
        return [trim.Span(band.codes(code), band.hz, tag=("sweep", code))]

    trims, extras = trim.search("h", "n", tmp_path, bands, extra=extra)
    for band in bands:
        null = 40.3 + 0.8 * band.coarse
        assert trims[band.ratio].code == round(null)
        assert not trims[band.ratio].fail
        assert [span.tag for span, _ in extras[band.ratio]] == [("sweep", round(null))]
    assert calls[0][0] == "trim_survey"
    assert len(calls[0][1]) == 2 * 2 * len(trim.SURVEY_CODES)


def test_search_reports_a_failed_trim_with_the_nearer_end(monkeypatch, tmp_path):
    fake_dco(monkeypatch, lambda coarse: 140.0)
    trims, _ = trim.search("h", "n", tmp_path, [trim.Band(14, 16, hz=672e6)])
    assert (trims[14].code, trims[14].fail) == (127, True)
    assert sorted(trims[14].differences)[::len(trims[14].differences) - 1] == [0, 127]
    fake_dco(monkeypatch, lambda coarse: -10.0)
    trims, _ = trim.search("h", "n", tmp_path, [trim.Band(14, 16, hz=672e6)])
    assert (trims[14].code, trims[14].fail) == (0, True)
    assert {0, 127} <= set(trims[14].differences)
    # a null just inside the range is reached without a failure
    fake_dco(monkeypatch, lambda coarse: 126.8)
    trims, _ = trim.search("h", "n", tmp_path, [trim.Band(14, 16, hz=672e6)])
    assert (trims[14].code, trims[14].fail) == (127, False)


def surveyed(*tables):
    return [trim.Trim(trim.Band(13, 12 + index), -1, False, differences=dict(table))
            for index, table in enumerate(tables)]


def test_survey_slope_known_answer_and_refusals():
    assert trim.survey_slope(surveyed({24: 4.0e6, 64: -2.0e6})) == pytest.approx(-150e3)
    assert trim.survey_slope(surveyed({64: -2.0e6, 24: 4.0e6})) == pytest.approx(-150e3)
    assert trim.survey_slope(surveyed({24: 4.0e6, 64: -2.0e6}, {24: 3.0e6, 64: -1.0e6})) == pytest.approx(-125e3)
    with pytest.raises(ValueError):
        trim.survey_slope(surveyed({24: -4.0e6, 64: 2.0e6}))
    with pytest.raises(ValueError):
        trim.survey_slope(surveyed({24: 4.0e6}))
    with pytest.raises(ValueError):
        trim.survey_slope(surveyed({24: 4.0e6, 64: float("nan")}))
    with pytest.raises(ValueError):
        trim.survey_slope([])


def test_estimated_null_between_measured_codes_either_order():
    assert trim.estimated_null({50: 300e3, 53: -100e3}, -150e3) == pytest.approx(52.25)
    assert trim.estimated_null({53: -100e3, 50: 300e3}, -150e3) == pytest.approx(52.25)
    assert trim.estimated_null({50: 300e3, 51: 0.0}, -150e3) == 51.0


def test_estimated_null_steps_from_the_smallest_difference():
    assert trim.estimated_null({50: 300e3, 51: 150e3}, -100e3) == pytest.approx(52.5)
    assert trim.estimated_null({52: -300e3, 51: -150e3}, -100e3) == pytest.approx(49.5)
    assert trim.estimated_null({2: -3e6, 3: -2.9e6}, -100e3) == 0.0
    assert trim.estimated_null({125: 3e6, 126: 2.9e6}, -100e3) == 127.0


def test_estimated_null_refuses_garbled_input():
    with pytest.raises(ValueError):
        trim.estimated_null({}, -100e3)
    with pytest.raises(ValueError):
        trim.estimated_null({50: 1e5, 51: float("inf")}, -100e3)
    with pytest.raises(ValueError):
        trim.estimated_null({50: 1e5, 51: 5e4}, 100e3)
    with pytest.raises(ValueError):
        trim.estimated_null({50: 1e5, 51: 5e4}, float("nan"))


def test_next_code_starts_nearest_the_null_and_steps_past_the_smallest_difference():
    assert trim.next_code(54.6, {}, -1.0) == 55
    assert trim.next_code(-3.0, {}, -1.0) == 0
    assert trim.next_code(130.0, {}, -1.0) == 127
    assert trim.next_code(55.3, {55: 0.3}, -1.0) == 56
    assert trim.next_code(54.7, {55: -0.3}, -1.0) == 54
    assert trim.next_code(58.2, {55: 3.2}, -1.0) == 58
    assert trim.next_code(51.8, {55: -3.2}, -1.0) == 52
    assert trim.next_code(55.3, {55: -0.3}, 1.0) == 56


def test_next_code_goes_inside_a_bracket():
    assert trim.next_code(57.4, {55: 2.4, 60: -2.6}, -1.0) == 57
    assert trim.next_code(57.4, {60: -2.6, 55: 2.4}, -1.0) == 57
    assert trim.next_code(62.0, {55: 2.4, 60: -2.6}, -1.0) == 59
    assert trim.next_code(40.0, {40: 0.3, 41: 0.5, 43: -0.5}, -1.0) == 42


def test_next_code_walks_past_measured_codes_and_then_to_the_far_end():
    assert trim.next_code(40.2, {40: 0.3, 41: 0.5}, -1.0) == 42
    assert trim.next_code(40.2, {40: -0.3, 41: -0.5, 39: -0.1}, -1.0) == 38
    assert trim.next_code(126.5, {126: 2.0, 127: 1.9}, -1.0) == 0
    assert trim.next_code(0.5, {0: -2.0, 1: -2.1}, -1.0) == 127
    assert trim.next_code(0.5, {0: -2.0, 1: -2.1, 127: -3.0}, -1.0) is None
    with pytest.raises(ValueError):
        trim.next_code(float("nan"), {}, -1.0)


def test_band_order_starts_from_the_surveyed_band_and_grows_by_coarse_distance():
    bands = [trim.Band(12, 14), trim.Band(13, 12), trim.Band(14, 10), trim.Band(15, 8)]
    assert [band.ratio for band in trim.band_order(bands, [bands[1]])] == [13, 12, 14, 15]
    assert [band.ratio for band in trim.band_order(bands[::-1], [bands[1]])] == [13, 12, 14, 15]
    assert [band.ratio for band in trim.band_order(bands, [bands[3]])] == [15, 14, 13, 12]
    with pytest.raises(ValueError):
        trim.band_order(bands, [])


def four_band_search(monkeypatch, tmp_path, nulls, slope):
    """The search over the bands of N = 12 to 15 on the fake DCO, surveyed in the band of N = 13."""
    calls = fake_dco(monkeypatch, lambda coarse: nulls[coarse], slope=slope)
    bands = [trim.Band(12, 14, hz=600e6), trim.Band(13, 12, hz=650e6), trim.Band(14, 10, hz=700e6),
             trim.Band(15, 8, hz=750e6)]
    trims, _ = trim.search("h", "n", tmp_path, bands, chosen=[bands[1]])
    return calls, bands, trims


def test_search_runs_each_band_alone_one_code_a_transient(monkeypatch, tmp_path):
    nulls = {14: 64.6, 12: 60.4, 10: 63.3, 8: 66.2}
    calls, bands, trims = four_band_search(monkeypatch, tmp_path, nulls, 0.1e6)
    for band in bands:
        assert trims[band.ratio].code == round(nulls[band.coarse])
    confirming = [call for call in calls if call[0].startswith("trim_confirm")]
    assert confirming[0][0] == "trim_confirm_13_0"
    for name, runs, options in confirming:
        [band] = [band for band in bands if name.startswith(f"trim_confirm_{band.ratio}_")]
        assert {codes.coarse for codes, _ in runs} == {band.coarse}
        assert options["step"] == pytest.approx(trim.step_for(band.hz))
        assert options["start"] == trim.CONFIRM_START
        assert len({codes.dac for codes, _ in runs}) == 1
        assert [codes.step for codes, _ in runs] == [decks.RAIL_STEP["high"], decks.RAIL_STEP["low"]]
    assert len(confirming) <= 3 * len(bands)
    assert (tmp_path / "trim_steps.csv").read_text().count("confirm") >= 2 * len(bands)


def test_search_confirms_once_where_the_first_code_lies_within_reach(monkeypatch, tmp_path):
    nulls = {14: 60.2, 12: 60.4, 10: 60.9, 8: 61.3}
    calls, _, trims = four_band_search(monkeypatch, tmp_path, nulls, 0.15e6)
    assert {ratio: found.code for ratio, found in trims.items()} == {12: 60, 13: 60, 14: 61, 15: 61}
    confirming = [name for name, _, _ in calls if name.startswith("trim_confirm")]
    assert sorted(confirming) == [f"trim_confirm_{ratio}_0" for ratio in (12, 13, 14, 15)]


def test_search_stops_a_band_that_does_not_settle(monkeypatch, tmp_path):
    differences = {24: 2e6, 64: -2e6}

    def windows(header, netlist, folder, runs, **options):
        return [Window(650e6 + (0.5 if codes.step == 0b11 else -0.5) * differences.get(codes.dac, 5e5),
                       {"vrail": 1.757}) for codes, _ in runs]

    monkeypatch.setattr(decks, "windows", windows)
    with pytest.raises(RuntimeError, match="not settled"):
        trim.search("h", "n", tmp_path, [trim.Band(14, 16, hz=672e6)], rounds=3)


def test_search_on_a_rising_difference_decides_on_the_end_codes(monkeypatch, tmp_path):
    # a DAC wired upside down: the difference rises with the code and never crosses zero
    calls = fake_dco(monkeypatch, lambda coarse: 200.0, slope=-0.15e6)
    swept = []
    trims, _ = trim.search("h", "n", tmp_path, [trim.Band(14, 16, hz=672e6)],
                           extra=lambda band, code: swept.append(code) or [trim.Span(band.codes(code), band.hz)])
    assert (trims[14].code, trims[14].fail) == (127, True)
    assert swept == [127]
    assert [name for name, _, _ in calls] == ["trim_survey", "trim_ends_14", "trim_14"]
    assert sorted({runs.dac for runs, _ in calls[1][1]}) == [0, 127]
    # one falling toward code 0 keeps the end of the smaller difference
    fake_dco(monkeypatch, lambda coarse: -80.0, slope=-0.15e6)
    trims, _ = trim.search("h", "n", tmp_path, [trim.Band(14, 16, hz=672e6)])
    assert (trims[14].code, trims[14].fail) == (0, True)


def test_search_on_a_rising_difference_with_a_null_fails(monkeypatch, tmp_path):
    fake_dco(monkeypatch, lambda coarse: 60.0, slope=-0.15e6)
    with pytest.raises(RuntimeError, match="change sign"):
        trim.search("h", "n", tmp_path, [trim.Band(14, 16, hz=672e6)])
    with pytest.raises(trim.NotFalling):
        trim.survey_slope(surveyed({24: -4.0e6, 64: 2.0e6}))


# window length at each code

def test_speed_at_extends_the_outer_pair_past_the_survey():
    band = trim.Band(14, 16)
    levels = [trim.Trim(band, -1, False, levels={24: 700e6, 64: 600e6})]
    assert trim.speed_at(levels, 64) == pytest.approx(1.0)
    assert trim.speed_at(levels, 44) == pytest.approx(650 / 600)
    assert trim.speed_at(levels, 127) == pytest.approx((600 - 2.5 * 63) / 600)
    assert trim.speed_at(levels, 0) == pytest.approx((700 + 2.5 * 24) / 600)
    # the codes in either order give the same line
    assert trim.speed_at([trim.Trim(band, -1, False, levels={64: 600e6, 24: 700e6})], 127) == \
        pytest.approx(trim.speed_at(levels, 127))
    for broken in ({24: 700e6}, {24: float("nan"), 64: 600e6}, {24: 700e6, 64: -1.0}):
        with pytest.raises(ValueError):
            trim.speed_at([trim.Trim(band, -1, False, levels=broken)], 100)


def test_confirming_windows_take_the_frequency_at_their_own_code(monkeypatch, tmp_path):
    # the ring slows by 0.3 % a code, and the null lies past code 127, so the
    # search ends on the far end code, some 30 % slower than at the survey
    calls = []

    def windows(header, netlist, folder, runs, **options):
        calls.append((options["name"], runs, options))
        result = []
        for codes, _ in runs:
            rail = {0b11: 1.78, 0b00: 1.735}[codes.step]
            middle = 700e6 * (1 - 0.003 * (codes.dac - 64))
            result.append(Window(middle + 0.15e6 * (140 - codes.dac) * (rail - 1.7575) / 0.045, {"vrail": rail}))
        return result

    monkeypatch.setattr(decks, "windows", windows)
    band = trim.Band(14, 16, hz=700e6)
    trims, _ = trim.search("h", "n", tmp_path, [band])
    assert (trims[14].code, trims[14].fail) == (127, True)
    for name, runs, options in calls:
        for (codes, _), slowest in zip(runs, options["slowest"]):
            expected = 700e6 * (1 - 0.003 * (codes.dac - 64))
            if name == "trim_survey":
                expected = 700e6
            elif name == "trim_survey_top":
                expected = 700e6 * trim.SURVEY_TOP_SPEED
            assert slowest * trim.MARGIN == pytest.approx(expected, rel=1e-3), (name, codes.dac)
    assert any(codes.dac == 127 for name, runs, _ in calls if name.startswith("trim_confirm") for codes, _ in runs)


def test_survey_places_a_null_past_the_flattening_from_code_127():
    # slow and cold: the difference falls to code 64 and then flattens above zero
    flat = {24: 14.0e6, 64: 8.4e6, 127: 7.8e6}
    assert trim.survey_slope(surveyed(flat)) == pytest.approx(-140e3)
    assert trim.interpolated_null(flat) == 127
    # the two lower codes alone would have put it just inside the range
    assert trim.interpolated_null({24: 14.0e6, 64: 8.4e6}) == pytest.approx(124.0)
    # a null between 64 and 127 is placed there, whichever side is larger
    assert 64 < trim.interpolated_null({24: 6.0e6, 64: 2.0e6, 127: -1.0e6}) < 106
    assert 64 < trim.interpolated_null({24: 6.0e6, 64: 1.0e6, 127: -2.0e6}) < 85
    with pytest.raises(ValueError):
        trim.survey_slope(surveyed({64: 8.4e6, 127: 7.8e6}))


def test_interpolated_null_follows_the_flattening_between_64_and_127():
    # a parabola with roots at 118 and 202: the chord from 64 to 127 says about 122
    def flat(code):
        return 1e3 * (code - 118.0) * (code - 202.0)

    survey = {code: flat(code) for code in (24, 64, 127)}
    assert trim.interpolated_null(survey) == pytest.approx(118.0)
    assert trim.interpolated_null(dict(reversed(list(survey.items())))) == pytest.approx(118.0)
    chord = 64 + 63 * flat(64) / (flat(64) - flat(127))
    assert chord > 121
    # a bracket at the low end takes the parabola through the next code up
    rising = {code: -1e3 * (code - 40.0) * (code - 300.0) * -1 for code in (24, 64, 127)}
    assert trim.interpolated_null(rising) == pytest.approx(40.0)
    # two codes keep the line
    assert trim.interpolated_null({64: flat(64), 127: flat(127)}) == pytest.approx(chord)


def test_survey_adds_code_127_only_where_every_difference_is_positive(monkeypatch, tmp_path):
    calls = fake_dco(monkeypatch, lambda coarse: 40.3)
    trim.search("h", "n", tmp_path, [trim.Band(14, 16, hz=672e6)])
    assert "trim_survey_top" not in [name for name, _, _ in calls]
    calls = fake_dco(monkeypatch, lambda coarse: 150.0)
    trims, surveyed = trim.survey("h", "n", tmp_path, [trim.Band(14, 16, hz=672e6)])
    assert [name for name, _, _ in calls] == ["trim_survey", "trim_survey_top"]
    assert {codes.dac for codes, _ in calls[1][1]} == {127}
    assert [slowest * trim.MARGIN for slowest in calls[1][2]["slowest"]] == pytest.approx([672e6 * 0.75] * 2)
    assert sorted(surveyed[0].differences) == [24, 64, 127]
    assert trim.interpolated_null(surveyed[0].differences) == 127
    # a null between 64 and 127 is then placed from all three codes
    calls = fake_dco(monkeypatch, lambda coarse: 100.0)
    trims, surveyed = trim.survey("h", "n", tmp_path, [trim.Band(14, 16, hz=672e6)])
    assert trim.interpolated_null(surveyed[0].differences) == pytest.approx(100.0)
    # a falling difference that is negative at code 64 needs no third code
    calls = fake_dco(monkeypatch, lambda coarse: 50.0)
    trim.survey("h", "n", tmp_path, [trim.Band(14, 16, hz=672e6)])
    assert [name for name, _, _ in calls] == ["trim_survey"]
