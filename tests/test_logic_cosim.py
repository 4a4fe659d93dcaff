import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import icarus  # noqa: E402

TOTAL = re.compile(r"^cosim_tb checks (\d+) failures (\d+)$", re.MULTILINE)


def test_wrapper_holds_the_preset_through_the_handover(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    image = tmp_path / "cosim_tb.vvp"
    sources = icarus.sources(tmp_path) + [ROOT / "benches" / "logic" / "cuave_ctrl_cosim.sv",
                                          ROOT / "tests" / "cosim_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-s", "cosim_tb", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    total = TOTAL.search(run.stdout)
    assert total, run.stdout
    assert int(total[1]) == 42 and int(total[2]) == 0, run.stdout
    assert "cuave_ctrl_cosim loaded: N 13 band 9 units 5 accumulator 6a800 dac 71 ki_unit 18" in run.stdout


def test_compile_cosim_banner(tmp_path):
    target, banner = icarus.compile_cosim(tmp_path, N=13, BAND=9, ACCUMULATOR=0x6A800)
    assert target.exists()
    assert banner == "cuave_ctrl_cosim loaded: N 13 band 9 units 4 accumulator 6a800 dac 55 ki_unit 20"
    run = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, timeout=60)
    assert banner in run.stdout


@pytest.mark.parametrize("parameters", [{"N": 16}, {"BAND": 32}, {"UNITS": 8}, {"ACCUMULATOR": 1 << 20},
                                        {"DAC": -1}, {"PROP": 3}])
def test_compile_cosim_rejects_bad_parameters(tmp_path, parameters):
    with pytest.raises(ValueError):
        icarus.compile_cosim(tmp_path, **parameters)
