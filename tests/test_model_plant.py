import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.bbpd import Detector, threshold  # noqa: E402
from model.dco import Dco  # noqa: E402
from model.plant import Codes, Plant  # noqa: E402
from tests.test_model_dco import simple_table  # noqa: E402

REFERENCE = 1 / 48e6


def flat_dco(hz, unit=1e-12, **changes):
    """Every band at HZ from fine code 0, a fine span of 1 %, one unit of UNIT seconds."""
    table = simple_table(band_fast_hz=[hz] * 32, band_slow_hz=[hz / 1.01] * 32, unit_step_s=[unit], **changes)
    return Dco(table)


# detector

def test_detector_is_a_sign_about_its_offset():
    detector = Detector(offset=5e-12)
    assert detector.decide(6e-12) == 1
    assert detector.decide(4e-12) == 0
    assert detector.decide(-1e-9) == 0
    assert Detector().decide(1e-15) == 1
    assert Detector().decide(-1e-15) == 0


def test_inside_the_width_the_last_decision_holds():
    detector = Detector(offset=1e-12, width=4e-12)
    assert detector.decide(3.5e-12) == 1
    assert detector.decide(0.0) == 1
    assert detector.decide(-0.9e-12) == 1
    assert detector.decide(-1.1e-12) == 0
    assert detector.decide(2.9e-12) == 0
    assert detector.decide(3.1e-12) == 1
    assert Detector(width=1e-12, last=1).decide(0.0) == 1
    assert Detector(width=1e-12, last=0).decide(0.0) == 0


def test_detector_from_thresholds_and_refusals():
    detector = Detector.from_thresholds(5e-12, -3e-12)
    assert detector.offset == pytest.approx(1e-12)
    assert detector.width == pytest.approx(8e-12)
    with pytest.raises(ValueError):
        Detector.from_thresholds(-3e-12, 5e-12)
    with pytest.raises(ValueError):
        Detector.from_thresholds(float("nan"), 0.0)
    with pytest.raises(ValueError):
        Detector(width=-1e-12)
    with pytest.raises(ValueError):
        Detector(offset=float("nan"))
    with pytest.raises(ValueError):
        Detector().decide(float("inf"))


def test_threshold_of_setting_and_clearing_leads():
    leads = [-2e-12, 1e-12, 3e-12, 6e-12, 10e-12]
    assert threshold(leads, [False, False, False, True, True], 1) == pytest.approx(4.5e-12)
    assert threshold(leads[::-1], [True, True, False, False, False], 1) == pytest.approx(4.5e-12)
    clearing = [2e-12, -1e-12, -4e-12, -7e-12]
    assert threshold(clearing, [False, False, True, True], -1) == pytest.approx(-2.5e-12)


def test_threshold_refuses_decisions_that_do_not_change_once():
    leads = [1e-12, 3e-12, 6e-12]
    with pytest.raises(ValueError):
        threshold(leads, [True, True, True], 1)
    with pytest.raises(ValueError):
        threshold(leads, [False, False, False], 1)
    with pytest.raises(ValueError):
        threshold(leads, [False, True, False], 1)
    with pytest.raises(ValueError):
        threshold(leads, [False, True], 1)


# plant

def test_divider_edges_on_time_count_one_a_cycle():
    plant = Plant(flat_dco(14 * 48e6), Detector(), ratio=14, first_edge=0.0)
    codes = Codes(coarse=0, fine=0, prop=0)
    results = [plant.cycle(codes) for _ in range(20)]
    assert [result.count for result in results] == list(range(1, 21))
    for result in results:
        assert abs(result.error) < 1e-15


def test_fast_dco_leads_more_each_cycle_and_gets_bb_low():
    hz = 14 * 48e6 * (1 + 1e-4)
    plant = Plant(flat_dco(hz), Detector(), ratio=14, first_edge=0.0)
    codes = Codes(coarse=0, fine=0, prop=0)
    results = [plant.cycle(codes) for _ in range(10)]
    shift = 14 / hz - REFERENCE
    for before, after in zip(results[1:], results[2:]):
        assert after.error - before.error == pytest.approx(shift, rel=1e-6)
    assert all(result.bb == 0 for result in results[2:])


def test_slow_dco_lags_and_gets_bb_high():
    hz = 14 * 48e6 * (1 - 1e-4)
    plant = Plant(flat_dco(hz), Detector(), ratio=14, first_edge=0.0)
    codes = Codes(coarse=0, fine=0, prop=0)
    results = [plant.cycle(codes) for _ in range(10)]
    assert all(result.error > 0 and result.bb == 1 for result in results[2:])


def test_bb_switches_the_units_at_the_falling_edge():
    """The ring starts slow (pb low), and the first decision speeds it up from the first falling edge."""
    hz = 14 * 48e6
    unit = 2e-12
    plant = Plant(flat_dco(hz, unit=unit), Detector(offset=-1.0), ratio=14, first_edge=0.0)
    codes = Codes(coarse=0, fine=0, prop=3)
    first, second, third = [plant.cycle(codes) for _ in range(3)]
    assert (first.bb, second.bb, third.bb) == (1, 1, 1)
    slow_hz = 1 / (1 / hz + 3 * unit)
    half = REFERENCE / 2
    assert first.error == 0
    assert second.error == pytest.approx(half + (14 - slow_hz * half) / hz - REFERENCE, rel=1e-9)
    assert third.error - second.error == pytest.approx(0, abs=1e-16)


def test_new_codes_act_from_the_rising_edge():
    hz = 14 * 48e6
    dco = flat_dco(hz)
    plant = Plant(dco, Detector(), ratio=14, first_edge=0.0)
    plant.cycle(Codes(coarse=0, fine=0, prop=0))
    before = plant.cycle(Codes(coarse=0, fine=0, prop=0))
    after = plant.cycle(Codes(coarse=0, fine=255, prop=0))
    # the new code held for the first half only when this edge was compared
    assert after.error == pytest.approx(before.error, abs=1e-15)
    later = plant.cycle(Codes(coarse=0, fine=255, prop=0))
    slow = dco.frequency(0, 255)
    assert later.error - after.error == pytest.approx(14 / slow - REFERENCE, rel=1e-6)


def test_count_is_captured_at_the_falling_edge():
    hz = 14 * 48e6
    codes = Codes(coarse=0, fine=0, prop=0)
    # 6 DCO cycles from the first rising edge fall before the falling edge, 7.5 after it
    early = Plant(flat_dco(hz), Detector(), ratio=14, first_edge=6.0)
    assert [early.cycle(codes).count for _ in range(3)] == [1, 2, 3]
    late = Plant(flat_dco(hz), Detector(), ratio=14, first_edge=7.5)
    assert [late.cycle(codes).count for _ in range(3)] == [0, 1, 2]


def test_held_ring_counts_nothing_and_keeps_its_bit():
    plant = Plant(flat_dco(14 * 48e6), Detector(), ratio=14, first_edge=0.0)
    held = Codes(en=0, coarse=0, fine=0)
    results = [plant.cycle(held) for _ in range(5)]
    assert all(result.count == 0 and result.error is None and result.bb == 0 for result in results)


def test_ratio_sets_the_edge_spacing():
    for ratio in (12, 15):
        hz = ratio * 48e6
        plant = Plant(flat_dco(hz), Detector(), ratio=ratio, first_edge=0.0)
        results = [plant.cycle(Codes(coarse=0, fine=0, prop=0)) for _ in range(6)]
        assert all(abs(result.error) < 1e-15 for result in results[1:])
    with pytest.raises(ValueError):
        Plant(flat_dco(1e9), Detector(), ratio=16)


def test_dco_noise_delays_the_edges():
    hz = 14 * 48e6
    plant = Plant(flat_dco(hz), Detector(), ratio=14, first_edge=0.0)
    codes = Codes(coarse=0, fine=0, prop=0)
    plant.cycle(codes)
    quiet = plant.cycle(codes)
    noisy = plant.cycle(codes, dco_noise=(1e-12, 2e-12))
    assert noisy.error - quiet.error == pytest.approx(3e-12, rel=1e-6)


def test_reference_jitter_moves_the_reference_edge():
    hz = 14 * 48e6
    plant = Plant(flat_dco(hz), Detector(), ratio=14, first_edge=0.0)
    codes = Codes(coarse=0, fine=0, prop=0)
    plant.cycle(codes)
    late = plant.cycle(codes, ref_jitter=4e-12)
    assert late.error == pytest.approx(-4e-12, abs=1e-16)
    assert late.bb == 0
    with pytest.raises(ValueError):
        plant.cycle(codes, ref_jitter=-REFERENCE)


def kicked_plants(kicks, first_edge, detector=0.0):
    """A plant with KICKS and one without, the fine span too small to move the edges."""
    hz = 14 * 48e6
    changes = dict(band_fast_hz=[hz] * 32, band_slow_hz=[hz / (1 + 1e-9)] * 32)
    plain = Plant(Dco(simple_table(**changes)), Detector(detector), ratio=14, first_edge=first_edge)
    kicked = Plant(Dco(simple_table(kicks=kicks, **changes)), Detector(detector), ratio=14, first_edge=first_edge)
    return plain, kicked


def test_fine_kicks_shift_the_edges_after_the_code_step():
    kicks = {"pb_rise": 0.0, "pb_fall": 0.0, "fine_lsb_up": 0.5e-12, "fine_lsb_down": -0.5e-12,
             "fine_all_up": 2e-12, "fine_all_down": -2e-12}
    # each divider edge comes a quarter period before the reference edge
    plain, kicked = kicked_plants(kicks, first_edge=10.5)
    shifts = []
    for fine in (0, 0, 1, 1, 0, 0, 15, 16, 16, 15):
        one, two = plain.cycle(Codes(coarse=0, fine=fine, prop=0)), kicked.cycle(Codes(coarse=0, fine=fine, prop=0))
        if one.error is not None:
            assert one.error == pytest.approx(-REFERENCE / 4, abs=1e-15)
            shifts.append(two.error - one.error)
    # 0 to 15 toggles a weight of 15 and 15 to 16 a weight of 31, of the 255 of every bit
    fifteen = 0.5e-12 + 1.5e-12 * 14 / 254
    sixteen = fifteen + 0.5e-12 + 1.5e-12 * 30 / 254
    expected = [0, 0, 0.5e-12, 0.5e-12, 0, 0, fifteen, sixteen, sixteen]
    assert shifts == pytest.approx(expected, abs=1e-16)


@pytest.mark.parametrize("start, offset, kick", [(0, -1.0, 2e-12), (1, 1.0, -6e-12), (1, -1.0, 0.0)])
def test_pb_kicks_scale_with_the_units_switched(start, offset, kick):
    kicks = {"pb_rise": 1e-12, "pb_fall": -3e-12, "fine_lsb_up": 0.0, "fine_lsb_down": 0.0,
             "fine_all_up": 0.0, "fine_all_down": 0.0}
    plain, kicked = kicked_plants(kicks, first_edge=10.5, detector=offset)
    for plant in (plain, kicked):
        plant.pb = plant.sampled = start
    codes = Codes(coarse=0, fine=0, prop=2)
    shifts = [two.error - one.error for one, two in
              ((plain.cycle(codes), kicked.cycle(codes)) for _ in range(4)) if one.error is not None]
    # the first edge is compared in the second cycle, whose falling edge switches pb
    assert shifts == pytest.approx([0.0, kick, kick], abs=1e-16)


def test_supply_and_rail_step_reach_the_dco():
    hz = 14 * 48e6
    table = dict(band_fast_hz=[hz] * 32, band_slow_hz=[hz / 1.01] * 32, dac_pushing=[1.0, 1.0])
    dco = Dco(simple_table(**table))
    plant = Plant(dco, Detector(), ratio=14, first_edge=0.0)
    assert plant.supply == pytest.approx(1.8)
    codes = Codes(coarse=0, fine=0, prop=0, rail_step=0b11)
    plant.cycle(codes)
    one = plant.cycle(codes)
    two = plant.cycle(codes)
    fast = hz * (1 + 0.025 / 1.75)
    assert two.error - one.error == pytest.approx(14 / fast - REFERENCE, rel=1e-6)
