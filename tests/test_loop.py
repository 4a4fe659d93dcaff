import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import decks  # noqa: E402
import loop  # noqa: E402
import trim  # noqa: E402

TARGET = 672e6


def located(top, lsb):
    band = trim.Band(14, 11, hz=top)
    return [(span, decks.Window(top * (1 - lsb * span.tag[1]), {})) for span in loop.locate_spans(band, 57)]


def test_estimate_fine_meets_the_target_between_located_codes():
    lsb = 3e-4
    top = TARGET / (1 - lsb * 150)
    assert loop.estimate_fine(located(top, lsb), TARGET) == pytest.approx(150, abs=0.01)


def test_estimate_fine_outside_the_band_or_rising():
    assert loop.estimate_fine(located(TARGET * 0.99, 3e-4), TARGET) is None
    with pytest.raises(RuntimeError):
        loop.estimate_fine(located(TARGET, -3e-4), TARGET)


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


def test_preset_from_refuses_a_target_outside_or_a_missing_state():
    lsb, step = 3.9e-4, 3.4e-4
    runs, hz = table(lsb, step, TARGET / (1 - lsb * 160))
    with pytest.raises(RuntimeError):
        loop.preset_from(runs, hz, TARGET)
    runs, hz = table(lsb, step, TARGET / (1 - lsb * 150))
    with pytest.raises(RuntimeError):
        loop.preset_from(runs[:-1], hz[:-1], TARGET)
    runs, hz = table(-lsb, step, TARGET / (1 + lsb * 150))
    with pytest.raises(RuntimeError):
        loop.preset_from(runs, hz, TARGET)


def test_preset_from_steps_over_a_flat_code():
    lsb, step = 3.9e-4, 3.4e-4
    runs, hz = table(lsb, step, TARGET / (1 - lsb * 150.6 + step / 2))
    # code 150 reads the same as 149, and the target lies between 150 and 151
    hz = [value if codes.fine != 150 else hz[index - 2] for index, ((codes, _), value) in enumerate(zip(runs, hz))]
    preset, found_lsb, _ = loop.preset_from(runs, hz, TARGET)
    assert 150 < preset < 151
    assert found_lsb == pytest.approx(lsb * 4 / 4 * (TARGET / (1 - lsb * 150.6 + step / 2)) / TARGET, rel=1e-3)


def test_preset_runs_centre_on_the_estimate_and_stay_in_range():
    band = trim.Band(14, 11)
    fines = sorted({codes.fine for codes, _ in loop.preset_runs(band, 57, 150.6)})
    assert fines == list(range(151 - loop.PRESET_SPREAD, 152 + loop.PRESET_SPREAD))
    fines = sorted({codes.fine for codes, _ in loop.preset_runs(band, 57, 254.2)})
    assert fines[-1] == 255 and len(fines) == 2 * loop.PRESET_SPREAD + 1


def test_preset_error_sign_follows_the_faster_preset():
    assert loop.preset_error_ppm(150.0, 150.2, 4e-4) == pytest.approx(80.0)
    assert loop.preset_error_ppm(150.2, 150.0, 4e-4) == pytest.approx(-80.0)


def test_fine_codes_reads_bits_in_order():
    time = np.array([0.0, 1.0, 2.0])
    wave = {"time": time}
    value = 0b10010110
    for bit in range(8):
        wave[f"v(f{bit})"] = np.full(3, 1.8 if value >> bit & 1 else 0.0)
    assert loop.fine_codes(wave, [0.5, 1.5], 1.8) == [value, value]


def test_reference_source_period_and_name():
    line = loop.reference_source(10e-9, node="probe_src")
    assert line.startswith("vprobe_src probe_src 0 pulse(")
    assert f"{1 / loop.REFERENCE_HZ:.6e}" in line


def test_settle_and_hold_judges_about_the_lock_point():
    errors = np.concatenate([np.linspace(-120e-12, -30e-12, 10), np.full(70, -20e-12)])
    errors[40::2] = -24e-12
    settle, hold = loop.settle_and_hold(errors)
    assert settle == 8
    assert len(hold) == loop.HOLD_CYCLES
    assert hold[-1] == errors[-1]


def test_settle_and_hold_never_settled():
    errors = np.tile([60e-12, -60e-12], 40)
    settle, _ = loop.settle_and_hold(errors)
    assert settle == len(errors)


def mids(values):
    located = [(trim.Span(decks.Codes(), 1.0, tag=("mid", coarse)), decks.Window(hz, {}))
               for coarse, hz in values.items() if coarse != 11]
    located.append((trim.Span(decks.Codes(), 1.0, tag=("locate", 128)), decks.Window(values[11], {})))
    return located


def test_searched_coarse_moves_to_the_neighbour_that_the_search_keeps():
    assert loop.searched_coarse(mids({10: 700e6, 11: 680e6, 12: 660e6}), 11, TARGET) == 11
    assert loop.searched_coarse(mids({10: 700e6, 11: 690e6, 12: 675e6}), 11, TARGET) == 12
    assert loop.searched_coarse(mids({10: 690e6, 11: 670e6, 12: 650e6}), 11, TARGET) == 10
    with pytest.raises(RuntimeError):
        loop.searched_coarse(mids({10: 671e6, 11: 660e6, 12: 650e6}), 11, TARGET)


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
