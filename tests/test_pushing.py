import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import decks  # noqa: E402
import measure  # noqa: E402
import pushing  # noqa: E402
import trim  # noqa: E402


def test_sweep_ramps_through_contiguous_bins_centred_on_the_supply():
    spans = pushing.sweep_spans(trim.Band(13, 12, hz=624e6), 52, 1.8)
    assert spans[0].tag == "lead" and spans[0].supply == pytest.approx(1.745)
    bins = spans[1:]
    assert len(bins) == pushing.BINS
    centres = [(begin + end) / 2 for begin, end in (span.supply for span in bins)]
    assert centres == pytest.approx(list(1.8 + np.arange(-50, 51, 10) / 1000))
    assert all(earlier.supply[1] == later.supply[0] for earlier, later in zip(bins, bins[1:]))
    assert {span.codes.dac for span in spans} == {52}
    assert all(span.codes.step == decks.RAIL_STEP["middle"] for span in spans)


def bins(rails, hz):
    return [(trim.Span(decks.Codes(), 1.0, tag=("bin", index)), decks.Window(f, {"vrail": rail}))
            for index, (rail, f) in enumerate(zip(rails, hz))]


def test_sweep_points_sort_bins_and_refuse_a_missing_one():
    rails = 1.757 + np.arange(-5, 6) * 0.01
    hz = 650e6 + 1e6 * np.arange(11)
    found = pushing.sweep_points(list(reversed(bins(rails, hz))))
    assert found[0] == pytest.approx(rails) and found[1] == pytest.approx(hz)
    with pytest.raises(RuntimeError):
        pushing.sweep_points(bins(rails, hz)[:-1])


def test_null_offset_places_the_vertex_of_a_parabola_either_side():
    rails = 1.757 + np.arange(-5, 6) * 0.01
    for vertex in (-0.013, 0.0, 0.021):
        hz = 650e6 - 4e9 * (rails - 1.757 - vertex) ** 2
        slopes = measure.pushing(rails, hz, 1.757)
        assert pushing.null_offset(rails, slopes) == pytest.approx(vertex, abs=1e-4)


def test_null_offset_is_none_without_a_sign_change():
    rails = 1.757 + np.arange(-5, 6) * 0.01
    hz = 650e6 + 1e8 * rails
    assert pushing.null_offset(rails, measure.pushing(rails, hz, 1.757)) is None
