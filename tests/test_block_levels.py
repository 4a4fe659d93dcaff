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


def test_bbpd_takes_ref_through_the_buffer():
    from bbpd import deck

    lines = deck(".include h.spice", [200e-12, -200e-12], "bbpd").splitlines()
    sources = {line.split()[1]: line for line in lines if line[0] == "v"}
    assert "ref" not in sources
    assert "rsource src in 50" in lines and "xbuffer vbuf 0 in ref refbuf" in lines