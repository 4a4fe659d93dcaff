import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

from common import level_at  # noqa: E402


def ramp_wave():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0, 1.0])
    return time, value


def test_level_at_interpolates():
    time, value = ramp_wave()
    assert level_at(time, value, [0.5, 2.5]) == pytest.approx([1.0, 1.0])
    assert level_at(time, value, [2.5, 0.5]) == pytest.approx([1.0, 1.0])
    assert level_at(time, value, [4.5]) == pytest.approx([0.5])


def test_instant_outside_run_fails():
    time, value = ramp_wave()
    with pytest.raises(ValueError):
        level_at(time, value, [6.0])
    with pytest.raises(ValueError):
        level_at(time, value, [-1.0])


def test_bbpd_takes_ref_through_the_buffer_and_div_from_a_driver():
    from bbpd import deck

    lines = deck(".include h.spice", [200e-12, -200e-12], "bbpd").splitlines()
    sources = {line.split()[1]: line for line in lines if line[0] == "v"}
    assert "ref" not in sources and "div" not in sources
    assert "rsource src in 50" in lines and "xbuffer vbuf 0 in ref refbuf" in lines
    # the driver inverts, so its input starts high and each lead's rise is a falling input
    values = sources["div_b"].split("pwl(")[1].rstrip(")").split()[1::2]
    assert values[:3] == ["{vdd}", "{vdd}", "0"]
    drivers = [line.split()[1:4] for line in lines if line.startswith("xdiv_")]
    assert drivers == [["div", "div_b", "vdd"], ["div", "div_b", "0"]]


def test_bbpd_deck_keeps_sub_femtosecond_leads_late_in_the_run():
    from bbpd import PERIOD, deck

    leads = [0.0] * 60
    moved = deck("", leads[:-1] + [10e-15], "bbpd")
    times = []
    for text in (deck("", leads, "bbpd"), moved):
        source = next(line for line in text.splitlines() if line.startswith("vdiv"))
        times.append([float(value) for value in source.split("pwl(")[1].rstrip(")").split()[0::2]])
    assert times[1][-4] - times[0][-4] == pytest.approx(10e-15, abs=1e-18)
    period = float(next(line for line in moved.splitlines() if line.startswith("vsource")).split()[-1].rstrip(")"))
    assert period == pytest.approx(PERIOD, rel=1e-13)


def memory_decider(rise, fall):
    """Decisions of a sampler that keeps its last one between FALL and RISE, or toggles there when FALL > RISE."""
    def decide(leads):
        last, bits = 0, []
        for lead in leads:
            if lead >= max(rise, fall):
                last = 1
            elif lead < min(rise, fall):
                last = 0
            elif fall > rise:
                last = 1 - last
            bits.append(last)
        return bits
    return decide


def test_threshold_search_finds_a_memory_and_a_toggle():
    from bbpd import RESOLUTION, search

    rise, fall = search(memory_decider(3.37e-12, -1.21e-12))
    assert rise == pytest.approx(3.37e-12, abs=RESOLUTION)
    assert fall == pytest.approx(-1.21e-12, abs=RESOLUTION)
    rise, fall = search(memory_decider(-1.21e-12, 3.37e-12))
    assert rise == pytest.approx(-1.21e-12, abs=RESOLUTION)
    assert fall == pytest.approx(3.37e-12, abs=RESOLUTION)


def test_threshold_search_recovers_the_model_detector():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from bbpd import RESOLUTION, search
    from model.bbpd import Detector

    detector = Detector(offset=-2.5e-12, width=0.8e-12)
    rise, fall = search(lambda leads: [detector.decide(lead) for lead in leads])
    assert rise == pytest.approx(-2.1e-12, abs=RESOLUTION)
    assert fall == pytest.approx(-2.9e-12, abs=RESOLUTION)


def test_threshold_search_widens_to_a_far_offset():
    from bbpd import RESOLUTION, search

    rise, fall = search(memory_decider(47e-12, 46e-12))
    assert rise == pytest.approx(47e-12, abs=RESOLUTION)
    assert fall == pytest.approx(46e-12, abs=RESOLUTION)


def test_threshold_search_refuses_bad_decisions():
    from bbpd import search

    with pytest.raises(ValueError):
        search(lambda leads: [1] * len(leads))
    with pytest.raises(ValueError):
        search(lambda leads: memory_decider(1e-12, 0.0)(leads)[:-1])
    with pytest.raises(ValueError):
        # the runs before each lead must decide their own sign
        search(lambda leads: [1 - bit for bit in memory_decider(1e-12, 0.0)(leads)])


def test_bracket_of_setting_and_clearing_leads():
    from bbpd import bracket

    leads = [-2e-12, 1e-12, 3e-12, 6e-12, 10e-12]
    assert bracket(leads, [False, False, False, True, True], 1) == pytest.approx((3e-12, 6e-12))
    assert bracket(leads[::-1], [True, True, False, False, False], 1) == pytest.approx((3e-12, 6e-12))
    clearing = [2e-12, -1e-12, -4e-12, -7e-12]
    assert bracket(clearing, [False, False, True, True], -1) == pytest.approx((-4e-12, -1e-12))
    # a flicker below the last change widens the bracket to that change
    assert bracket(leads, [False, True, False, True, True], 1) == pytest.approx((3e-12, 6e-12))
    assert bracket(leads, [False, True, True, False, True], 1) == pytest.approx((6e-12, 10e-12))


def test_bracket_without_a_change_and_garbled_input():
    from bbpd import bracket

    leads = [1e-12, 3e-12, 6e-12]
    assert bracket(leads, [True, True, True], 1) is None
    assert bracket(leads, [False, False, False], 1) is None
    assert bracket(leads, [False, False, True], -1) is None
    with pytest.raises(ValueError):
        bracket(leads, [False, True], 1)
    with pytest.raises(ValueError):
        bracket(leads, [False, True, True], 0)
    with pytest.raises(ValueError):
        bracket([1e-12, float("nan"), 3e-12], [False, True, True], 1)


def square(time, rises, high, level=1.8, edge=20e-12):
    """A trapezoid train from each rise, HIGH long, on TIME."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave = np.maximum(wave, np.interp(time, [rise - edge / 2, rise + edge / 2, rise + high - edge / 2,
                                                 rise + high + edge / 2], [0, level, level, 0], left=0, right=0))
    return wave


def test_bbpd_decisions_and_delays_of_known_waves():
    from bbpd import PERIOD, START, decisions, delays

    time = np.arange(0.0, START + 5 * PERIOD, 1e-12)
    ref = START + PERIOD * np.arange(5) + 100e-12
    leads = [30e-12, -50e-12, 20e-12]
    div = ref[:3] + np.array(leads)
    # bb follows each decision 0.3 ns after ref falls
    changes = ref[:3] + PERIOD / 2 + 0.3e-9
    bb = square(time, changes[:1], changes[1] - changes[0]) + square(time, changes[2:], PERIOD)
    wave = {"time": time, "v(ref)": square(time, ref, PERIOD / 2), "v(div)": square(time, div, 3e-9),
            "v(div_b)": 1.8 - square(time, div - 60e-12, 3e-9), "v(bb)": bb}
    rows = decisions(wave, 1.8, 3)
    assert [row[0] for row in rows] == pytest.approx(leads, abs=1e-15)
    assert [row[1] for row in rows] == [True, False, True]
    assert rows[0][2] == pytest.approx(0.3e-9, abs=1e-12)
    # settled at 90 % of the 20 ps edge, 8 ps after its middle
    assert rows[0][3] == pytest.approx(PERIOD / 2 - 0.3e-9 - 8e-12, abs=1e-12)
    ref_delay, div_delay = delays(wave, 1.8, leads)
    assert ref_delay == pytest.approx(100e-12, abs=1e-15)
    assert div_delay == pytest.approx(60e-12, abs=1e-15)
    with pytest.raises(Exception):
        decisions(wave, 1.8, 5)
