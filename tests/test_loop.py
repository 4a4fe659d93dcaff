import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import decks  # noqa: E402
import loop  # noqa: E402
from model.bbpd import Detector  # noqa: E402
from model.dco import Dco  # noqa: E402

TARGET = 672e6


def table(lsb, step, top, codes=range(148, 153)):
    runs = [(decks.Codes(coarse=11, fine=code, pb=pb), None) for code in codes for pb in (0, 1)]
    hz = [top * (1 - lsb * codes.fine + step * codes.pb) for codes, _ in runs]
    return runs, hz


def test_preset_from_interpolates_the_pb_mean_between_neighbours():
    lsb, step = 3.9e-4, 3.4e-4
    top = TARGET / (1 - lsb * 150.3 + step / 2)
    runs, hz = table(lsb, step, top)
    preset, found_lsb, found_step = loop.preset_from(runs, hz, TARGET)
    assert preset == pytest.approx(150.3, abs=1e-3)
    assert found_lsb == pytest.approx(lsb * top / TARGET, rel=1e-3)
    assert found_step == pytest.approx(step * top / TARGET, rel=1e-3)


def test_preset_from_refuses_a_missing_state_or_a_rising_code():
    lsb, step = 3.9e-4, 3.4e-4
    runs, hz = table(lsb, step, TARGET / (1 - lsb * 150))
    with pytest.raises(RuntimeError):
        loop.preset_from(runs[:-1], hz[:-1], TARGET)
    runs, hz = table(-lsb, step, TARGET / (1 + lsb * 150))
    with pytest.raises(RuntimeError):
        loop.preset_from(runs, hz, TARGET)


def test_preset_from_says_which_side_the_target_lies_on():
    lsb, step = 3.9e-4, 3.4e-4
    runs, hz = table(lsb, step, TARGET / (1 - lsb * 160))
    with pytest.raises(loop.OutsideTable) as below:
        loop.preset_from(runs, hz, TARGET)
    assert below.value.side == 1
    runs, hz = table(lsb, step, TARGET / (1 - lsb * 140))
    with pytest.raises(loop.OutsideTable) as above:
        loop.preset_from(runs, hz, TARGET)
    assert above.value.side == -1


def table_codes(fine):
    return sorted({codes.fine for codes, _ in loop.preset_runs(11, 64, fine, 3)})


def test_preset_runs_hold_the_located_step_and_one_either_side():
    runs = loop.preset_runs(11, 64, 150.6, 3)
    assert sorted({codes.fine for codes, _ in runs}) == [149, 150, 151, 152]
    assert len(runs) == 8 and {codes.pb for codes, _ in runs} == {0, 1}
    assert {codes.prop for codes, _ in runs} == {3}
    assert table_codes(150.0) == [149, 150, 151, 152]
    assert table_codes(150.99) == [149, 150, 151, 152]
    assert table_codes(254.2) == [252, 253, 254, 255]
    assert table_codes(0.3) == [0, 1, 2, 3]


def test_next_tables_share_one_code_each_way():
    for fine in (150.6, 40.0, 200.99):
        here = set(table_codes(fine))
        for side in (1, -1):
            there = set(table_codes(loop.next_table(fine, side)))
            assert len(here & there) == 1
            assert (max(there) > max(here)) == (side == 1)
    # at the ends of the bank the tables overlap more
    assert set(table_codes(3.2)) & set(table_codes(loop.next_table(3.2, -1))) == {2, 3}
    assert loop.next_table(254.0, 1) == 255.0
    with pytest.raises(ValueError):
        loop.next_table(150.6, 0)
    with pytest.raises(ValueError):
        loop.next_table(150.6, 1, 2)


def test_a_reversed_search_centres_the_next_table_on_the_shared_code():
    # the table of 78 to 81 sent the search up, that of 81 to 84 sends it back down
    first = 79.4
    second = loop.next_table(first, 1)
    assert table_codes(second) == [81, 82, 83, 84]
    third = loop.next_table(second, -1, 1)
    assert table_codes(third) == [79, 80, 81, 82]
    # and the same the other way round
    second = loop.next_table(first, -1)
    assert table_codes(second) == [75, 76, 77, 78]
    assert table_codes(loop.next_table(second, 1, -1)) == [76, 77, 78, 79]
    # a search that keeps its side steps a whole table
    assert loop.next_table(second, -1, -1) == loop.next_table(second, -1)


def test_located_code_interpolates_and_extrapolates():
    points = [(100, 680e6), (120, 676e6), (140, 672e6)]
    assert loop.located_code(points, 675e6) == pytest.approx(125.0)
    assert loop.located_code(list(reversed(points)), 675e6) == pytest.approx(125.0)
    assert loop.located_code(points, 670e6) == pytest.approx(150.0)
    assert loop.located_code(points, 690e6) == pytest.approx(50.0)
    assert loop.located_code(points, 1e9) == 0.0


def test_located_code_refuses_a_rising_band():
    with pytest.raises(RuntimeError):
        loop.located_code([(100, 670e6), (120, 676e6), (140, 680e6)], 675e6)
    with pytest.raises(RuntimeError):
        loop.located_code([(100, 670e6)], 675e6)


def test_reference_edges_step_phase_then_frequency():
    period = loop.PERIOD
    edges = loop.reference_edges(1e-9, 8, [(3, 40e-12, 0.0), (5, 0.0, 400e-6)])
    steps = np.diff(edges)
    assert steps[:2] == pytest.approx([period] * 2, abs=1e-18)
    assert steps[2] == pytest.approx(period + 40e-12, abs=1e-18)
    assert steps[3] == pytest.approx(period, abs=1e-18)
    assert steps[4:] == pytest.approx([period / (1 + 400e-6)] * 3, abs=1e-18)
    assert edges[0] == 1e-9 and len(edges) == 8


def flat_table_dco():
    from tests.test_model_dco import simple_table

    return Dco(simple_table(band_fast_hz=[700e6] * 32, band_slow_hz=[600e6] * 32, unit_step_s=[0.1e-12]))


def test_behavioural_periods_meet_the_measured_codes():
    dco = flat_table_dco()
    measured = {}
    for code in (118, 119, 120):
        for pb in (0, 1):
            measured[(code, pb)] = 1 / (1.5e-9 + 0.5e-12 * code - 0.4e-12 * pb)
    preset = dict(coarse=11, units=4, table=measured)
    low, high = loop.behavioural_periods(dco, preset)
    for code in (118, 119, 120):
        assert low[code] == pytest.approx(1 / measured[(code, 0)], rel=1e-9)
        assert high[code] == pytest.approx(1 / measured[(code, 1)], rel=1e-9)
    assert np.all(np.diff(low) > 0) and np.all(np.diff(high) > 0)
    assert len(low) == len(high) == 256


def test_starting_edge_is_the_first_divider_edge_after_the_settle():
    div = 12.9e-9 + loop.PERIOD * np.arange(4)
    assert loop.starting_edge(div, 40e-9) == pytest.approx(div[2], abs=1e-18)
    assert loop.starting_edge(div, 0.0) == pytest.approx(div[0], abs=1e-18)
    assert loop.starting_edge(div, div[1]) == pytest.approx(div[1], abs=1e-18)


def test_starting_edge_refuses_a_short_or_garbled_run():
    div = 12.9e-9 + loop.PERIOD * np.arange(3)
    with pytest.raises(RuntimeError):
        loop.starting_edge(div, div[-1] + 1e-12)
    with pytest.raises(ValueError):
        loop.starting_edge(div[::-1], 40e-9)
    with pytest.raises(ValueError):
        loop.starting_edge([], 0.0)
    skipped = np.array([div[0], div[0] + 2 * loop.PERIOD, div[0] + 3 * loop.PERIOD])
    with pytest.raises(RuntimeError):
        loop.starting_edge(skipped, 40e-9)


STATE = dict(coarse=17, units=5, dac=64, ratio=14, fine=77.95, accumulator=319296, ki_unit=20, lsb=2.5e-4,
             dfp=1.75e-4)


def test_run_state_reads_back_as_written(tmp_path):
    edges = 49.7e-9 + loop.PERIOD * np.arange(29)
    loop.write_state(tmp_path, dict(STATE, table={(77, 0): 1.0}), edges, 1.89, "ff")
    preset, found, vdd = loop.read_state(tmp_path)
    assert preset == pytest.approx(STATE, rel=1e-12)
    assert isinstance(preset["accumulator"], int) and isinstance(preset["fine"], float)
    assert found == pytest.approx(edges, rel=1e-15, abs=0)
    assert vdd == 1.89


def test_run_state_refuses_a_missing_or_garbled_file(tmp_path):
    edges = 49.7e-9 + loop.PERIOD * np.arange(3)
    with pytest.raises(ValueError):
        loop.read_state(tmp_path)
    loop.write_state(tmp_path, STATE, edges, 1.89, "ff")
    path = tmp_path / loop.STATE_FILE
    text = path.read_text()
    path.write_text(text.replace("accumulator = 319296", "accumulator = 319296.5"))
    with pytest.raises(ValueError):
        loop.read_state(tmp_path)
    path.write_text(text.replace("coarse = 17\n", ""))
    with pytest.raises(ValueError):
        loop.read_state(tmp_path)
    path.write_text(text.replace("reference_edges_s = [", "reference_edges_s = [1.0, "))
    with pytest.raises(ValueError):
        loop.read_state(tmp_path)
    path.write_text(text[:len(text) // 2])
    with pytest.raises(ValueError):
        loop.read_state(tmp_path)


def test_detector_reads_back_and_refuses_a_garbled_file(tmp_path):
    loop.write_detector(tmp_path, Detector(-2.7e-12 + 5.45e-12, 10.9e-12), "ff")
    detector = loop.read_detector(tmp_path)
    assert detector.offset == pytest.approx(2.75e-12, rel=1e-6)
    assert detector.width == pytest.approx(10.9e-12, rel=1e-6)
    path = tmp_path / loop.DETECTOR_FILE
    for text in ("offset_s,width_s\n", "offset_s,width_s\n1e-12\n", "width_s,offset_s\n1e-12,2e-12\n",
                 "offset_s,width_s\n1e-12,-2e-12\n", "offset_s,width_s\n1e-12,abc\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            loop.read_detector(tmp_path)
    path.unlink()
    with pytest.raises(ValueError):
        loop.read_detector(tmp_path)


def placing_run(tmp_path, first, period, lead=100e-12, vdd=1.8):
    """A divider of PERIOD from FIRST and a reference that the placing transient starts, in ngspice."""
    import loop_decks
    import measure
    import spice

    relative = loop.reference_edges(loop.REFERENCE_ORIGIN, 3)
    tail = loop.RUN_TAIL * loop.PERIOD
    length = relative[-1] - relative[0] + tail
    deck = "\n".join([
        "* placing transient", f".param vdd={vdd}",
        f"vdiv div 0 pulse(0 {{vdd}} {first:.6e} 50p 50p 2n {period:.6e})",
        loop_decks.reference_pwl(relative, relative[-1] + tail) + f" td={loop.PARKED:g}",
        spice.control("\n".join(loop.placing_transient("placing", ["div", "ref_src"], 20e-12, vdd, lead, length))),
        ".end"])
    log = spice.run(deck, "placing", tmp_path)
    wave = spice.read_wrdata(tmp_path / "placing.txt")
    edges = loop.placed_edges(spice.printed(log), relative, float(wave["time"][-1]))
    reference = measure.crossings(wave["time"], wave["v(ref_src)"], vdd / 2, "rise")
    return edges, reference


def test_placing_transient_starts_the_reference_ahead_of_the_next_divider_edge(tmp_path):
    edges, reference = placing_run(tmp_path, 8e-9, loop.PERIOD)
    divider = 8e-9 + 25e-12 + 2 * loop.PERIOD
    assert edges[0] == pytest.approx(divider - 100e-12, abs=1e-13)
    assert reference == pytest.approx(edges, abs=1e-13)
    assert np.diff(edges) == pytest.approx([loop.PERIOD] * 2, abs=1e-15)


def test_placing_transient_skips_a_divider_edge_before_the_settle(tmp_path):
    period = 0.6 * loop.PERIOD
    edges, reference = placing_run(tmp_path, 1e-9, period, lead=-50e-12)
    divider = 1e-9 + 25e-12 + 4 * period
    assert divider > loop.RING_SETTLE > divider - period
    assert edges[0] == pytest.approx(divider + 50e-12, abs=1e-13)
    assert reference == pytest.approx(edges, abs=1e-13)


def test_placing_transient_fails_with_one_divider_edge_before_its_stop(tmp_path):
    import spice

    with pytest.raises(spice.SpiceError):
        placing_run(tmp_path, 20e-9, loop.PERIOD)


PLACED = dict(div_last=29.0e-9, div_before=29.0e-9 - loop.PERIOD, div_next=29.0e-9 + loop.PERIOD,
              reference_first=49.7e-9, run_end=640e-9)


def test_placed_edges_move_the_relative_edges_onto_the_placed_one():
    relative = loop.reference_edges(loop.REFERENCE_ORIGIN, 5, [(2, 40e-12, 0.0)])
    edges = loop.placed_edges(PLACED, relative, 640.1e-9)
    assert edges[0] == pytest.approx(49.7e-9, abs=1e-18)
    assert np.diff(edges) == pytest.approx(np.diff(relative), abs=1e-18)


@pytest.mark.parametrize("change", [
    dict(div_before=None),
    dict(div_before=29.0e-9 - 2 * loop.PERIOD),
    dict(div_before=29.0e-9 + loop.PERIOD),
    dict(reference_first=loop.RING_SETTLE - loop.PLACE_MARGIN),
    dict(run_end=641e-9),
])
def test_placed_edges_refuse_a_missing_or_garbled_placement(change):
    values = {name: value for name, value in {**PLACED, **change}.items() if value is not None}
    with pytest.raises(RuntimeError):
        loop.placed_edges(values, loop.reference_edges(loop.REFERENCE_ORIGIN, 5), 640.1e-9)


def test_probe_delay_reads_the_buffer_from_source_to_output():
    time = np.linspace(0, 20e-9, 20001)
    source = np.where(time > 10e-9, 1.8, 0.0)
    output = np.where(time > 10.085e-9, 1.8, 0.0)
    wave = {"time": time, "v(probe_src)": source, "v(probe_out)": output}
    assert loop.probe_delay(wave, 1.8) == pytest.approx(85e-12, abs=2e-12)
    with pytest.raises(RuntimeError):
        loop.probe_delay({**wave, "v(probe_out)": np.zeros_like(time)}, 1.8)
