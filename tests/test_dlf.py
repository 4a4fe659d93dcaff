import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cosim  # noqa: E402
import spice  # noqa: E402

CASES = ("reset", "load", "sign", "top", "bottom", "mean", "random")
CASE_LINE = re.compile(r"^case (\w+) (pass|fail) checks (\d+) failures (\d+)$")
TOTAL_LINE = re.compile(r"^dlf_tb checks (\d+) failures (\d+)$")

VDD = 1.8
PERIOD = 1 / 48e6
FIRST_EDGE = 10e-9


def simulate(folder):
    """Compile and run the Icarus testbench, returning what it printed."""
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise RuntimeError(f"not on PATH: {', '.join(missing)}")

    image = Path(folder) / "dlf_tb.vvp"
    sources = [ROOT / "tests" / "dlf_tb.sv", ROOT / "rtl" / "dlf.sv"]
    build = subprocess.run(
        [tools["iverilog"], "-g2012", "-s", "dlf_tb", "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{build.stderr}")

    run = subprocess.run(
        [tools["vvp"], "-n", str(image)], capture_output=True, text=True, stdin=subprocess.DEVNULL
    )
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed (exit {run.returncode}):\n{run.stdout}\n{run.stderr}")
    return run.stdout


def verdict(text):
    """Per-case results, the total and the final word of the testbench output."""
    cases = {}
    total = None
    words = []
    for line in (line.strip() for line in text.splitlines()):
        case = CASE_LINE.match(line)
        if case:
            cases[case[1]] = {
                "pass": case[2] == "pass",
                "checks": int(case[3]),
                "failures": int(case[4]),
            }
        match = TOTAL_LINE.match(line)
        if match:
            total = {"checks": int(match[1]), "failures": int(match[2])}
        if line in ("PASS", "FAIL"):
            words.append(line)
    if total is None:
        raise ValueError("the testbench printed no total")
    if len(words) != 1:
        raise ValueError(f"expected one PASS or FAIL line, found {words}")
    return cases, total, words[0] == "PASS"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return verdict(simulate(tmp_path_factory.mktemp("dlf_tb")))


# icarus testbench

@pytest.mark.parametrize("name", CASES)
def test_case(bench, name):
    cases, _, _ = bench
    assert name in cases, f"case {name} did not report"
    result = cases[name]
    assert result["pass"] and result["failures"] == 0 and result["checks"] > 0, result


def test_total(bench):
    cases, total, passed = bench
    assert passed
    assert total["failures"] == 0
    assert total["checks"] == sum(case["checks"] for case in cases.values())
    assert total["checks"] > 80000


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="iverilog"):
        simulate(tmp_path)
    with pytest.raises(cosim.CosimError, match="iverilog"):
        cosim.build(tmp_path, 0x80000, 41)


def test_verdict_reads_failure():
    text = "\n".join([
        "case top fail checks 10 failures 3",
        "case bottom pass checks 4 failures 0",
        "dlf_tb checks 14 failures 3",
        "FAIL",
    ])
    cases, total, passed = verdict(text)
    assert not passed
    assert not cases["top"]["pass"] and cases["bottom"]["pass"]
    assert total == {"checks": 14, "failures": 3}


@pytest.mark.parametrize("text", [
    "",
    "case top pass checks 10 failures 0\n",
    "case top pass checks 10 failures 0\nPASS\n",
    "dlf_tb checks 10 failures 0\n",
    "dlf_tb checks 10 failures 0\nPASS\nFAIL\n",
])
def test_verdict_rejects_garbled(text):
    with pytest.raises(ValueError):
        verdict(text)


# co-simulation

def model(preset, ki, kp, hold, decisions):
    """Fine code after each rising edge, in plain integers."""
    accumulator, residue, codes = preset, 0, []
    for index, decision in enumerate(decisions):
        if index < hold:
            accumulator, residue, code = preset, 0, preset >> 12
        else:
            total = residue + (accumulator & 0xFFF)
            code = (accumulator >> 12) + (total >> 12) + (-kp if decision else kp)
            code = min(max(code, 0), 255)
            residue = total & 0xFFF
            step = -ki if decision else ki
            accumulator = min(max(accumulator + step, 0), 0xFFFFF)
        codes.append(code)
    return codes


def bb_source(decisions):
    """bb changes half a cycle before each rising edge, as the retiming flop does."""
    points = ["0 0"]
    level = 0
    for index, decision in enumerate(decisions):
        if decision != level:
            change = FIRST_EDGE + (index - 0.5) * PERIOD
            points.append(f"{change:.6g} {level * VDD:g}")
            points.append(f"{change + 100e-12:.6g} {decision * VDD:g}")
            level = decision
    return f"vbb bb 0 pwl({' '.join(points)})"


def read_codes(data, times):
    code = np.zeros(len(times), dtype=int)
    for bit in range(8):
        level = np.interp(times, data["time"], data[f"v(f{bit})"])
        if np.any(np.abs(level - VDD / 2) < 0.4 * VDD):
            raise ValueError(f"f{bit} is between levels at a sampling time")
        code += (level > VDD / 2).astype(int) << bit
    return code


def test_cosim_smoke(tmp_path):
    preset, ki, kp, hold = 0xA3800, 5120, 2, 4
    decisions = [0] * 6 + [1] * 10 + [0] * 4 + [1, 0, 1, 1, 0, 0, 1, 0]
    stop = FIRST_EDGE + (len(decisions) - 0.25) * PERIOD

    deck = "\n".join([
        "dlf co-simulation smoke test",
        f".param vdd={VDD}",
        f"vref ref_buf 0 pulse(0 {{vdd}} {FIRST_EDGE:g} 100p 100p"
        f" {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
        bb_source(decisions),
        cosim.build(tmp_path, preset, ki, kp, hold),
        ".options method=trap",
        spice.control(f"""
tran 50p {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata smoke.dat {' '.join(f'v(f{bit})' for bit in range(8))} v(ref_buf) v(bb)
"""),
        ".end",
    ])
    log = spice.run(deck, "smoke", tmp_path)
    cosim.check_log(log, preset, ki, kp, hold)
    data = spice.read_wrdata(tmp_path / "smoke.dat")

    # preset from reset on, then the model after every edge
    assert list(read_codes(data, [0.8e-9, FIRST_EDGE - 1e-9])) == [0xA3, 0xA3]
    after_edges = FIRST_EDGE + (np.arange(len(decisions)) + 0.25) * PERIOD
    codes = read_codes(data, after_edges)
    assert list(codes) == model(preset, ki, kp, hold, decisions)

    # bb high counts down
    assert codes[15] < codes[6] - 8


def test_check_log_rejects_unloaded_logic():
    banner = "dlf_top loaded: preset a3800 ki 41 kp 0 hold 4"
    cosim.check_log(banner, 0xA3800, 41)
    with pytest.raises(cosim.CosimError):
        cosim.check_log("", 0xA3800, 41)
    with pytest.raises(cosim.CosimError):
        cosim.check_log(banner, 0xA3800, 42)
    with pytest.raises(cosim.CosimError):
        mismatch = "Warning: mismatched XSPICE/co-simulator input counts: 3/0."
        cosim.check_log(banner + "\n" + mismatch, 0xA3800, 41)
    with pytest.raises(cosim.CosimError):
        cosim.check_log(banner + "\nx.vvp: Unable to open input file.", 0xA3800, 41)


@pytest.mark.parametrize("arguments", [
    {"preset": 1 << 20, "ki": 41},
    {"preset": -1, "ki": 41},
    {"preset": 0x80000, "ki": 1 << 16},
    {"preset": 0x80000, "ki": 41, "kp": 256},
    {"preset": 0x80000, "ki": 41, "release": 0.0},
])
def test_build_rejects_out_of_range(tmp_path, arguments):
    with pytest.raises(ValueError):
        cosim.build(tmp_path, **arguments)


def test_icarus_library_follows_the_ngspice_on_path(tmp_path, monkeypatch):
    prefix = tmp_path / "prefix"
    (prefix / "bin").mkdir(parents=True)
    (prefix / "lib" / "ngspice").mkdir(parents=True)
    program = prefix / "bin" / "ngspice"
    program.write_text("#!/bin/sh\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(prefix / "bin"))
    with pytest.raises(cosim.CosimError, match="ivlng.so"):
        cosim.icarus_library()
    (prefix / "lib" / "ngspice" / "ivlng.so").write_bytes(b"")
    assert cosim.icarus_library() == (prefix / "lib" / "ngspice" / "ivlng.so").resolve()


def test_icarus_library_needs_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cosim.CosimError, match="ngspice is not on PATH"):
        cosim.icarus_library()
