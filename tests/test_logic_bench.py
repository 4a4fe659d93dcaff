import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import bench  # noqa: E402
import figures  # noqa: E402
import icarus  # noqa: E402
from model.control import ACQUIRE, TRACK  # noqa: E402
from model.dco import Dco  # noqa: E402

TT = ROOT / "tests" / "cases" / "dco_tt.toml"


def step(cycle, lock, mode=TRACK, state=None):
    return SimpleNamespace(cycle=cycle, outputs=SimpleNamespace(lock=lock), mode=mode, state=state)


# reset test output

def test_reset_unknowns_reads_its_line():
    assert bench.reset_unknowns("unknown fine in 3 samples\nreset_unknowns = 2\n") == 2
    assert bench.reset_unknowns("reset_unknowns = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_unknowns = \n", "reset_unknowns = 1\nreset_unknowns = 1\n",
                                  "reset unknowns: 0\n"])
def test_reset_unknowns_rejects_garbled(text):
    with pytest.raises(bench.BenchError):
        bench.reset_unknowns(text)


def test_reset_unknowns_rejects_a_failed_run():
    with pytest.raises(bench.BenchError):
        bench.reset_unknowns("reset_unknowns = 0\n", status=1)


# case results

def entry(name, failures, checks=10):
    return {"case": name, "checks": checks, "failures": failures, "notes": [], "figures": {}}


def test_summary_counts_failed_checks_and_crashes():
    lines, failures, cases, listed = bench.summary([entry("a", 0), entry("b", 3)], ["c"])
    assert (failures, cases, listed) == (4, 2, 0)
    assert any("case b: FAIL" in line for line in lines)
    assert any("case c: crashed" in line for line in lines)


def test_summary_keeps_listed_misses_apart(monkeypatch):
    monkeypatch.setattr(bench, "LISTED_MISSES", {"b": "a known miss"})
    _, failures, cases, listed = bench.summary([entry("a", 1), entry("b", 3)], [])
    assert (failures, cases, listed) == (1, 2, 3)


def write_results(folder, records, xml):
    results = folder / "cases.jsonl"
    results.write_text("".join(json.dumps(record) + "\n" for record in records))
    (folder / "results.xml").write_text(xml)
    return results, folder / "results.xml"


XML = ('<testsuite><testcase classname="cases" name="a" time="1"></testcase>'
       '<testcase classname="cases" name="b" time="1"><failure message="x"/></testcase></testsuite>')


def test_read_results_finds_crashed_cases(tmp_path):
    records, crashed = bench.read_results(*write_results(tmp_path, [entry("a", 0)], XML))
    assert len(records) == 1 and crashed == ["b"]


@pytest.mark.parametrize("records, xml", [
    ([], XML),
    ([entry("a", 0)], "<testsuite></testsuite>"),
    ([entry("a", 0), entry("b", 0)], XML),
])
def test_read_results_rejects_incomplete(tmp_path, records, xml):
    with pytest.raises(bench.BenchError):
        bench.read_results(*write_results(tmp_path, records, xml))


def test_read_results_rejects_missing_files(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_results(tmp_path / "none.jsonl", tmp_path / "none.xml")
    results, _ = write_results(tmp_path, [entry("a", 0)], XML)
    with pytest.raises(bench.BenchError):
        bench.read_results(results, tmp_path / "none.xml")


def test_read_results_rejects_garbled_lines(tmp_path):
    results, xml = write_results(tmp_path, [entry("a", 0)], XML)
    results.write_text("{not json\n")
    with pytest.raises(ValueError):
        bench.read_results(results, xml)


# gain table lookup for Icarus

def test_lookup_keeps_entry_order():
    text = icarus.lookup_text(list(range(8)) * 4)
    assert "5'd0: units = 3'd0;" in text and "5'd9: units = 3'd1;" in text and "5'd31: units = 3'd7;" in text


# figures

def test_lock_cycle_needs_lock_to_the_end():
    assert figures.lock_cycle([step(1, 0), step(2, 1), step(3, 1)]) == 2
    assert figures.lock_cycle([step(1, 1), step(2, 0), step(3, 1), step(4, 1)]) == 3
    assert figures.lock_cycle([step(1, 1), step(2, 0)]) is None
    assert figures.lock_cycle([]) is None


def test_handover_takes_the_last_one():
    states = ["first", "second"]
    history = [step(1, 0, ACQUIRE), step(2, 0, TRACK, states[0]), step(3, 0, ACQUIRE),
               step(4, 0, TRACK, states[1]), step(5, 1, TRACK, "later")]
    assert figures.handover(history) == "second"
    assert figures.handover([step(1, 0, TRACK)]) is None


def test_true_step_of_a_linear_table():
    dco = Dco.from_file(TT)
    table = dict(dco.table)
    fast = [1.0e9 / (1 + 0.04 * band) for band in range(32)]
    table.update(band_fast_hz=fast, band_slow_hz=[f / 1.09 for f in fast],
                 fine_codes=[0.0, 255.0], fine_shape=[0.0, 1.0])
    linear = Dco(table)
    up = figures.true_step(linear, 10, 200, True)
    down = figures.true_step(linear, 11, 60, False)
    # period (1 + 0.04 band)(1 + 0.09 code / 255) ns: equal periods in bands 10 and 11
    crossing = (1.4 / 1.44 * (1 + 0.09 * 200 / 255) - 1) * 255 / 0.09
    assert up == pytest.approx(200 - crossing, abs=0.01)
    crossing = (1.44 / 1.4 * (1 + 0.09 * 60 / 255) - 1) * 255 / 0.09
    assert down == pytest.approx(crossing - 60, abs=0.01)
    assert figures.true_step(linear, 10, 5, True) is None


def test_pushing_null_both_orders():
    dco = Dco.from_file(TT)
    table = dict(dco.table)
    table.update(dac_pushing=[-0.3, 0.1])
    assert figures.pushing_null(Dco(table)) == pytest.approx(127 * 0.75)
    table.update(dac_pushing=[0.1, -0.3])
    assert figures.pushing_null(Dco(table)) == pytest.approx(127 * 0.25)
    table.update(dac_pushing=[0.1, 0.3])
    with pytest.raises(ValueError):
        figures.pushing_null(Dco(table))
