import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def load_bench():
    """benches/model.py under its own name, since model is the package of the phase-domain model."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def test_schedule_lays_windows_end_to_end():
    windows = [bench.Window(0, 0, 1, 4, 1e9), bench.Window(8, 0, 1, 2, 0.5e9)]
    bounds, changes, stop = bench.schedule(windows, start=5e-9)
    first = (bench.SKIP + 4 + 1) * bench.MARGIN / 1e9
    second = (bench.SKIP + 2 + 1) * bench.MARGIN / 0.5e9
    assert bounds[0] == pytest.approx((5e-9, 5e-9 + first))
    assert changes == pytest.approx([5e-9 + first])
    assert stop == pytest.approx(5e-9 + first + second)


def test_window_hz_counts_exactly_its_cycles_after_the_skipped_edges():
    period = 1e-9
    edges = np.concatenate([0.3e-9 + period * np.arange(12), 20.4e-9 + 2 * period * np.arange(8)])
    windows = [bench.Window(0, 0, 1, 4, 1e9), bench.Window(0, 0, 1, 3, 0.5e9)]
    bounds = [(0.0, 12e-9), (20e-9, 40e-9)]
    found = bench.window_hz(edges, bounds, windows)
    assert found == pytest.approx([1e9, 0.5e9])
    # a skipped edge that came late does not move the count
    early = edges.copy()
    early[1] += 0.2e-9
    assert bench.window_hz(early, bounds, windows)[0] == pytest.approx(1e9)


def test_window_hz_refuses_a_window_without_enough_edges():
    edges = 1e-9 * np.arange(5)
    with pytest.raises(bench.spice.SpiceError):
        bench.window_hz(edges, [(0.0, 5e-9)], [bench.Window(0, 0, 1, 4, 1e9)])


def test_expected_frequency_runs_between_the_band_ends():
    sizing = (1.2e9, 0.4e9)
    assert bench.expected_hz(0, 0, sizing) == pytest.approx(1.2e9)
    assert bench.expected_hz(31, 255, sizing) == pytest.approx(0.4e9)
    assert 0.4e9 < bench.expected_hz(16, 128, sizing) < 1.2e9



def test_forced_target_lies_counts_above_the_nearest_band():
    from model.dco import Dco
    dco = Dco.from_file(ROOT / "tests" / "cases" / "dco_tt.toml")
    band, target = bench.forced_target(dco, 14, 1)
    assert target == pytest.approx(dco.frequency(band, 128) * (1 + 1 / 128))
    for other in (band - 1, band + 1):
        assert abs(dco.frequency(band, 128) - 14 * 48e6) < abs(dco.frequency(other, 128) - 14 * 48e6)
    assert bench.forced_target(dco, 14, 0) == (band, pytest.approx(dco.frequency(band, 128)))
    # a higher N needs a faster band, which has less capacitance and a lower code
    assert bench.forced_target(dco, 15, 1)[0] < band < bench.forced_target(dco, 12, 1)[0]


def test_chain_lines_drive_en_and_hold_the_ring_only_where_it_is_released():
    codes = bench.decks.Codes(coarse=12, fine=200, pb=1, prop=3)
    sources = bench.decks.stepped_sources([(codes, None)], [], 1.8)
    released = bench.chain_lines("run", "h.spice", "n.spice", sources)
    held = bench.chain_lines("noise", "h.spice", "n.spice", sources, divider=False, release=False)
    assert "xdrive_en en_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_1" in released
    assert "ven en_b 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)" in released and bench.decks.HELD_RING in released
    assert "ven en_b 0 dc 0" in held and bench.decks.HELD_RING not in held
    assert not any(line.startswith("xmmd") for line in held)
    for lines in (released, held):
        assert not [line for line in lines if line.startswith(("v", "b")) and line.split()[1] in ("en", "pb", "f0")]
