import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import decks  # noqa: E402
import loop  # noqa: E402

TARGET = 672e6


def linear_dco(top, lsb, step, bands=None):
    """A DCO whose frequency falls by LSB a fine code from TOP, with pb adding STEP."""
    bands = bands or {}

    def frequencies(header, netlist, folder, runs, **options):
        return [(top + bands.get(codes.coarse, 0.0)) * (1 - lsb * codes.fine + step * codes.pb)
                for codes, _ in runs]
    return frequencies


@pytest.fixture
def dco(monkeypatch):
    def install(*args, **kwargs):
        monkeypatch.setattr(decks, "frequencies", linear_dco(*args, **kwargs))
    return install


def test_mean_codes_meets_target_between_pb_states(dco):
    lsb, step = 3e-4, 4e-4
    top = TARGET / (1 - lsb * 150 + step / 2)
    dco(top, lsb, step)
    [(code, measured)] = loop.mean_codes("h", "n", "f", TARGET, [11], 57, 96, 160, "x")
    assert code == pytest.approx(150, abs=0.05)
    assert measured == pytest.approx(step * top / TARGET, rel=1e-6)


def test_mean_codes_refuses_a_rising_fine_code(dco):
    dco(TARGET, -3e-4, 4e-4)
    with pytest.raises(RuntimeError):
        loop.mean_codes("h", "n", "f", TARGET, [11], 57, 96, 160, "x")


@pytest.mark.parametrize("near, far", [(11, 12), (12, 11)])
def test_fine_preset_keeps_the_band_nearer_mid_code(dco, near, far):
    lsb = 3e-4
    top = TARGET / (1 - lsb * 130)
    # the far band needs a code about 110 away from mid
    dco(top, lsb, 0.0, bands={near: 0.0, far: top * lsb * 110 * (1 if far > near else -1)})
    band, code, _ = loop.fine_preset("h", "n", "f", TARGET, min(near, far), 57)
    assert band == near
    assert code == pytest.approx(130, abs=0.1)


def test_fine_preset_refuses_a_target_out_of_reach(dco):
    dco(TARGET * 0.9, 3e-4, 0.0)
    with pytest.raises(RuntimeError):
        loop.fine_preset("h", "n", "f", TARGET, 11, 57)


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
