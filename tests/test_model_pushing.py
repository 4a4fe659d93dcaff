import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.dco import TableError  # noqa: E402
from model.tables import measured_pushing  # noqa: E402

COLUMNS = "ratio,coarse,dac,vrail_v,f_hz,pushing_to_next"


def sweep(tmp_path, rows, name="pushing_tt.csv", header="# generated for a test"):
    path = tmp_path / name
    path.write_text("\n".join([header, COLUMNS] + [",".join(str(item) for item in row) for row in rows]) + "\n")
    return path


def linear_rows(ratio, pushing, middle=1.75, f0=700e6, points=11, step=0.01):
    rails = middle + step * (np.arange(points) - points // 2)
    return [(ratio, 8, 51, rail, f0 * (1 + pushing * (rail - middle) / middle), "") for rail in rails]


@pytest.mark.parametrize("pushing", [0.15, -0.04])
def test_chord_of_a_linear_sweep_is_its_pushing_with_its_sign(tmp_path, pushing):
    path = sweep(tmp_path, linear_rows(13, 0.3) + linear_rows(15, pushing))
    assert measured_pushing(path, 15) == pytest.approx(pushing, rel=1e-6)
    assert measured_pushing(path, 13) == pytest.approx(0.3, rel=1e-6)


def test_chord_sees_only_the_middle_of_a_curved_sweep(tmp_path):
    rails = 1.75 + 0.01 * (np.arange(11) - 5)
    rows = [(15, 8, 51, rail, 700e6 * (1 - 40 * (rail - 1.75) ** 2), "") for rail in rails]
    assert abs(measured_pushing(sweep(tmp_path, rows), 15)) < 1e-9
    assert measured_pushing(sweep(tmp_path, rows, name="wide.csv"), 15, span=5) == pytest.approx(0.0, abs=1e-9)


def test_missing_ratio_garbled_row_and_missing_file_fail(tmp_path):
    with pytest.raises(TableError):
        measured_pushing(sweep(tmp_path, linear_rows(13, 0.1)), 15)
    rows = linear_rows(15, 0.1)
    rows[3] = (15, 8, 51, "1.7x", 700e6, "")
    with pytest.raises(TableError):
        measured_pushing(sweep(tmp_path, rows, name="garbled.csv"), 15)
    with pytest.raises(TableError):
        measured_pushing(tmp_path / "absent.csv", 15)
    falling = list(reversed(linear_rows(15, 0.1)))
    with pytest.raises(TableError):
        measured_pushing(sweep(tmp_path, falling, name="falling.csv"), 15)
