import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402

FAKE = """#!/usr/bin/env bash
count=$(cat runs 2>/dev/null || echo 0)
count=$((count + 1))
echo $count > runs
if [ $count -le {failures} ]; then
    echo 'doAnalyses: TRAN:  Timestep too small; time = 1.8e-09'
    echo 'tran simulation(s) aborted'
fi
echo cuave_done
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    def install(failures):
        bin_dir = tmp_path / "bin"
        bin_dir.mkdir(exist_ok=True)
        script = bin_dir / "ngspice"
        script.write_text(FAKE.format(failures=failures))
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
        return tmp_path / "run"
    return install


def test_a_time_step_failure_runs_the_deck_once_more_and_keeps_both_logs(fake_ngspice):
    folder = fake_ngspice(failures=1)
    text = spice.run("* deck\n.end\n", "deck", folder)
    assert "timestep too small" not in text.lower()
    assert (folder / "runs").read_text().strip() == "2"
    assert "Timestep too small" in (folder / "deck.failed.log").read_text()
    assert ".option gmin=1e-11" in (folder / "deck.sp").read_text()


def test_a_second_time_step_failure_fails(fake_ngspice):
    folder = fake_ngspice(failures=2)
    with pytest.raises(spice.SpiceError, match="timestep too small"):
        spice.run("* deck\n.end\n", "deck", folder)
    assert (folder / "runs").read_text().strip() == "2"


def test_a_clean_run_runs_once(fake_ngspice):
    folder = fake_ngspice(failures=0)
    spice.run("* deck\n.end\n", "deck", folder)
    assert (folder / "runs").read_text().strip() == "1"
    assert not (folder / "deck.failed.log").exists()


def test_with_gmin_puts_the_option_ahead_of_the_control_block_or_the_end():
    assert spice.with_gmin("* t\nr1 a 0 1\n.control\ntran 1n 2n\n.endc\n.end\n").splitlines()[2] == ".option gmin=1e-11"
    assert spice.with_gmin("* t\nr1 a 0 1\n.end\n").splitlines()[2] == ".option gmin=1e-11"
    with pytest.raises(spice.SpiceError):
        spice.with_gmin("* t\nr1 a 0 1\n")


def test_each_batch_run_adds_its_cpu_time_to_the_folder_table(fake_ngspice):
    folder = fake_ngspice(failures=1)
    spice.run("* deck\n.end\n", "deck", folder)
    spice.run("* other\n.end\n", "other", folder)
    rows = (folder / "spice_cpu.csv").read_text().splitlines()
    assert rows[0] == "deck,cpu_s"
    assert [row.split(",")[0] for row in rows[1:]] == ["deck", "deck", "other"]
    assert all(float(row.split(",")[1]) >= 0 for row in rows[1:])


def test_transient_keeps_only_the_vectors_it_writes():
    lines = spice.transient("ring", ["v(a_p)", "v(a_n)"], 2.5e-11, 1e-7)
    saved = [line for line in lines if line.startswith("save ")]
    written = [line for line in lines if line.startswith("wrdata ")]
    assert saved == ["save v(a_p) v(a_n)"]
    assert written == ["wrdata ring.txt v(a_p) v(a_n)"]
    assert lines.index(saved[0]) < lines.index("tran 2.5000e-11 1.000000e-07 0 2.5000e-11")


def test_transient_with_nothing_to_write_is_refused():
    with pytest.raises(ValueError):
        spice.transient("ring", [], 2.5e-11, 1e-7)


def test_a_pause_report_after_a_stop_condition_is_no_failure():
    text = ("5 : condition met: stop  when time > 4e-08\n"
            "doAnalyses: Too many iterations without convergence\n"
            "tran simulation interrupted\n"
            "6 : condition met: stop  when time > 6.4e-07\n"
            "doAnalyses: pause requested\n"
            "cuave_done\n")
    kept = spice.without_pauses(text)
    assert "doanalyses" not in kept.lower()
    assert "condition met" in kept and "cuave_done" in kept


def test_a_failure_report_without_a_stop_condition_stays():
    text = ("6 : condition met: stop  when time > 4e-08\n"
            "doAnalyses: pause requested\n"
            "tran simulation interrupted\n"
            "doAnalyses: TRAN:  Timestep too small; time = 1.8e-09\n"
            "tran simulation(s) aborted\n")
    kept = spice.without_pauses(text)
    assert "pause requested" not in kept
    assert "doAnalyses: TRAN:  Timestep too small" in kept


PAUSED = """#!/usr/bin/env bash
echo '5 : condition met: stop  when time > 4e-08'
echo 'doAnalyses: Too many iterations without convergence'
{more}
echo cuave_done
"""


@pytest.mark.parametrize("more, fails", [("", False), ("echo 'doAnalyses: Too many iterations without convergence'", True)])
def test_run_passes_a_paused_log_and_fails_a_report_of_its_own(tmp_path, monkeypatch, more, fails):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(PAUSED.format(more=more))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    if fails:
        with pytest.raises(spice.SpiceError, match="doanalyses"):
            spice.run("* deck\n.end\n", "deck", tmp_path / "run")
    else:
        spice.run("* deck\n.end\n", "deck", tmp_path / "run")
