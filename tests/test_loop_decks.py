import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop_decks  # noqa: E402

PERIOD = 1 / 48e6
PARAMETERS = {"N": 14, "BAND": 11, "UNITS": 4, "ACCUMULATOR": 0x77580, "DAC": 64, "KI_UNIT": 20}


def pwl_points(line):
    values = re.search(r"pwl\((.*)\)", line)[1].split()
    return [(float(time), value) for time, value in zip(values[::2], values[1::2])]


def test_reference_pwl_crosses_half_the_supply_at_each_edge():
    edges = [30e-9, 30e-9 + PERIOD, 30e-9 + 2 * PERIOD + 40e-12]
    points = pwl_points(loop_decks.reference_pwl(edges, edges[-1] + PERIOD))
    rises = [(start + end) / 2 for (start, low), (end, high) in zip(points, points[1:])
             if low == "0" and high == "{vdd}"]
    assert rises == pytest.approx(edges, abs=1e-15)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_reference_pwl_refuses_overlap_and_a_short_run():
    with pytest.raises(ValueError):
        loop_decks.reference_pwl([30e-9, 30.1e-9], 100e-9)
    with pytest.raises(ValueError):
        loop_decks.reference_pwl([30e-9], 35e-9)


def test_period_table_in_attoseconds_pb_low_first():
    low = [1.5e-9 + 1e-13 * code for code in range(256)]
    high = [value - 4e-13 for value in low]
    lines = loop_decks.period_table(low, high).splitlines()
    assert len(lines) == 512
    assert int(lines[0], 16) == 1_500_000_000
    assert int(lines[256], 16) == 1_499_600_000
    assert int(lines[255], 16) == round(low[255] * 1e18)
    with pytest.raises(ValueError):
        loop_decks.period_table(low[:-1], high)
    with pytest.raises(ValueError):
        loop_decks.period_table([0.0] * 256, high)


def test_check_log_needs_the_banner_and_no_wrapper_error():
    banner = loop_decks.banner(PARAMETERS)
    assert banner == "cuave_ctrl_start loaded: N 14 band 11 units 4 accumulator 77580 dac 64 ki_unit 20"
    loop_decks.check_log(f"ngspice\n{banner}\ncuave_done\n", PARAMETERS)
    with pytest.raises(loop_decks.LogicError):
        loop_decks.check_log("ngspice\ncuave_done\n", PARAMETERS)
    with pytest.raises(loop_decks.LogicError):
        loop_decks.check_log(f"{banner}\ncuave_ctrl_start error: the logic left the preset codes at 5\n", PARAMETERS)
    with pytest.raises(loop_decks.LogicError):
        loop_decks.check_log(f"{banner}\ndco_divider error: dco_periods.hex is missing or short\n", PARAMETERS)
    with pytest.raises(loop_decks.LogicError):
        loop_decks.check_log(f"{banner}\nUnable to open input file\n", PARAMETERS)


def handed_levels(lines):
    """Level of each fine bit before en rises, behind its inverting driver, and the node that drives it after."""
    found = {}
    for line in lines:
        match = re.match(r"bhand_(f\d) (f\d)_b 0 v = v\(en\) > \{vdd/2\} \? v\((\w+)\) : (\S+)$", line)
        if match:
            assert match[1] == match[2]
            found[match[1]] = ({"0": "{vdd}", "{vdd}": "0"}[match[4]], match[3])
    return found


def drivers(lines):
    """Input and output node of every driver cell."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("xdrive_"):
            assert fields[-1] == "sky130_fd_sc_hd__inv_1" and fields[2:6] == ["0", "0", "vdd", "vdd"]
            found[fields[6]] = fields[1]
    return found


def test_transistor_logic_drives_only_en_and_the_fine_code():
    lines = loop_decks.transistor_logic(Path("/tmp/x.vvp"), 180)
    bridges = {re.match(r"alogic_(\w+) ", line)[1]: re.findall(r"\[([^\]]*)\]", line)[1]
               for line in lines if re.match(r"alogic_\w+ \[logic_", line)}
    assert bridges == {"en": "en_b", **{f"f{bit}": f"logic_out_f{bit}" for bit in range(8)}}
    assert drivers(lines) == {node: f"{node}_b" for node in ["en"] + [f"f{bit}" for bit in range(7, -1, -1)]}
    models = {line.split()[1]: line for line in lines if line.startswith(".model code_dac")}
    assert "out_low={vdd} out_high=0" in models["code_dac_b"]
    assert all(line.endswith(" code_dac_b") for line in lines if re.match(r"alogic_\w+ \[logic_", line))
    cosim = next(line for line in lines if line.startswith("alogic "))
    outputs = re.findall(r"\[([^\]]*)\]", cosim)[1].split()
    assert len(outputs) == 30 and outputs[0] == "logic_lock" and outputs[-1] == "logic_en"
    assert outputs[16:24] == [f"logic_f{bit}" for bit in range(7, -1, -1)]


def test_fine_code_holds_the_preset_until_en_rises():
    # 180 is 1011 0100, and 1 tells the bit order
    handed = handed_levels(loop_decks.transistor_logic(Path("/tmp/x.vvp"), 180))
    assert {node: level for node, (level, _) in handed.items()} == {
        "f7": "{vdd}", "f6": "0", "f5": "{vdd}", "f4": "{vdd}", "f3": "0", "f2": "{vdd}", "f1": "0", "f0": "0"}
    assert all(source == f"logic_out_{node}" for node, (_, source) in handed.items())
    handed = handed_levels(loop_decks.transistor_logic(Path("/tmp/x.vvp"), 1))
    assert [node for node, (level, _) in handed.items() if level != "0"] == ["f0"]
    assert handed_levels(loop_decks.transistor_logic(Path("/tmp/x.vvp"), np.int64(1))) == handed


def test_fine_code_outside_the_bank_is_refused():
    for fine in (-1, 256, 180.5, None):
        with pytest.raises(ValueError):
            loop_decks.transistor_logic(Path("/tmp/x.vvp"), fine)


def test_logic_image_is_named_within_the_run_folder():
    lines = loop_decks.logic_models(Path("/tmp/Runs/ss/cuave_ctrl_start.vvp"), "logic_en")
    cosim = next(line for line in lines if "d_cosim" in line)
    assert 'sim_args=["cuave_ctrl_start.vvp"]' in cosim
    with pytest.raises(ValueError):
        loop_decks.logic_models(Path("/tmp/runs/Start.vvp"), "logic_en")


def test_held_fine_is_the_accumulator_integer_part():
    assert loop_decks.held_fine(dict(accumulator=0xB4380)) == 180
    assert loop_decks.held_fine(dict(accumulator=0x77580)) == 119


def test_held_codes_match_the_preset():
    lines = loop_decks.held_codes(dict(coarse=11, dac=64, ratio=14, units=4))
    assert all(re.match(r"r(\w+) \1 (vdd 4\.2k|0 1\.4k)$", line) for line in lines)
    levels = {line.split()[1]: line.split()[2] == "vdd" for line in lines}
    coarse = sum(levels[f"c{bit}"] << bit for bit in range(5))
    dac = sum(levels[f"d{bit}"] << bit for bit in range(7))
    units = sum(levels[f"pe{bit}"] << bit for bit in range(3))
    ratio = sum(levels[f"p{bit}"] << bit for bit in range(3))
    assert (coarse, dac, units, ratio + 8) == (11, 64, 4, 14)
    assert not any(name.startswith("f") or name == "pb" for name in levels)


def test_transistor_deck_reaches_the_chain_through_drivers_and_ties_alone(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    preset = dict(coarse=11, dac=64, ratio=14, units=4, accumulator=0x77580)
    reference = loop_decks.reference_pwl([30e-9], 60e-9)
    deck = loop_decks.transistor_deck("h.spice", "n.spice", preset, Path("/tmp/x.vvp"), reference)
    lines = "\n".join(deck).splitlines()
    inputs = {f"c{bit}" for bit in range(5)} | {f"f{bit}" for bit in range(8)} | {f"d{bit}" for bit in range(7)} \
        | {"s1", "s0", "p2", "p1", "p0", "pe2", "pe1", "pe0", "en"}
    for line in lines:
        if line[:1] in "vba":
            fields = line.replace("[", " ").replace("]", " ").split()
            assert not set(fields[1:-1] if line[0] == "a" else fields[1:3]) & inputs, line
    driven = drivers(lines)
    tied = {line.split()[1] for line in lines if re.match(r"r\w+ \w+ (vdd|0) ", line)}
    assert set(driven) == {"en"} | {f"f{bit}" for bit in range(8)}
    assert tied | set(driven) == inputs
    assert lines.count(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y") == 1


def icarus(tmp_path, top, sources, parameters):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    image = tmp_path / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    build = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_dco_divider_divides_its_table_period_and_follows_pb(tmp_path):
    low = [1.5e-9 + 2e-13 * code for code in range(256)]
    high = [value - 5e-13 for value in low]
    (tmp_path / loop_decks.PERIODS_FILE).write_text(loop_decks.period_table(low, high))
    output = icarus(tmp_path, "dco_divider_tb", [ROOT / "benches" / "behavioural" / "dco_divider.sv",
                                                 ROOT / "tests" / "dco_divider_tb.sv"], {})
    assert "error" not in output
    periods = {}
    for match in re.finditer(r"^div pb (\d) fine (\d+) period ([\d.]+) ps$", output, re.MULTILINE):
        periods.setdefault((int(match[1]), int(match[2])), []).append(float(match[3]))
    assert periods[(0, 100)] == pytest.approx([14 * low[100] * 1e12] * 3, abs=1e-3)
    assert periods[(1, 100)] == pytest.approx([14 * high[100] * 1e12] * 3, abs=1e-3)
    assert periods[(0, 200)] == pytest.approx([14 * low[200] * 1e12] * 3, abs=1e-3)
    kicked = re.search(r"^kick shift ([-\d.]+) ps$", output, re.MULTILINE)
    assert float(kicked[1]) == pytest.approx(4 * 0.25, abs=1e-3)
    assert re.search(r"^high cycles 2$", output, re.MULTILINE)


def test_dco_divider_reports_a_missing_table(tmp_path):
    output = icarus(tmp_path, "dco_divider_tb", [ROOT / "benches" / "behavioural" / "dco_divider.sv",
                                                 ROOT / "tests" / "dco_divider_tb.sv"], {})
    assert "dco_divider error: dco_periods.hex is missing or short" in output


def test_start_wrapper_tracks_at_the_preset_before_the_reference(tmp_path):
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    import icarus as sources

    files = sources.sources(tmp_path) + [loop_decks.START_WRAPPER, ROOT / "tests" / "start_tb.sv"]
    output = icarus(tmp_path, "start_tb", files, {})
    assert loop_decks.banner(PARAMETERS) in output
    assert "error" not in output
    assert re.search(r"^handover mode 4 fine 119 en 1 at 1300 ps$", output, re.MULTILINE), output
    codes = [int(value) for value in re.findall(r"^cycle \d+ fine (\d+)$", output, re.MULTILINE)]
    assert len(codes) == 20 and np.mean(codes[-5:]) < 119
