import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.control import Dlf, MID, TOP  # noqa: E402


def test_bb_high_counts_down():
    dlf = Dlf()
    for _ in range(16):
        dlf.edge(1, 4096, 0)
    assert dlf.accumulator == 0x70000
    assert dlf.fine == 0x71
    dlf.edge(0, 4096, 0)
    assert dlf.accumulator == 0x71000 and dlf.fine == 0x70


def test_proportional_sign():
    dlf = Dlf()
    assert dlf.edge(1, 0, 3) == 125
    assert dlf.edge(0, 0, 3) == 131


@pytest.mark.parametrize("bb, end, code", [(0, TOP, 255), (1, 0, 0)])
def test_pinned_without_wrap(bb, end, code):
    dlf = Dlf()
    for _ in range(64):
        dlf.edge(bb, 0xFFFF, 200)
    assert dlf.accumulator == end and dlf.fine == code


def test_modulator_mean():
    preset = 0x7B5A3
    dlf = Dlf()
    dlf.edge(0, 0, 0, load=True, preset=preset)
    total = sum(dlf.edge(index % 2, 0, 0) for index in range(4096))
    assert abs(total - preset) <= 1


def test_load_holds_preset():
    dlf = Dlf()
    assert dlf.edge(1, 300, 2, load=True, preset=0xA35C7) == 0xA3
    assert dlf.accumulator == 0xA35C7 and dlf.residue == 0
    assert MID == 0x80000
