"""The logic testbench: cocotb cases on Icarus around the model, and the reset test."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import icarus  # noqa: E402

# a failing case named here is printed as a listed miss and kept out of failures
LISTED_MISSES = {}

RESET_LINE = re.compile(r"^reset_unknowns = (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def run_cases(folder):
    from cocotb_tools.runner import get_runner

    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = folder / "cocotb"
    runner.build(sources=icarus.sources(build), hdl_toplevel="cuave_ctrl", build_dir=build,
                 timescale=("1ps", "1ps"), build_args=["-g2012"], log_file=folder / "build.log")
    xml = runner.test(test_module="cases", hdl_toplevel="cuave_ctrl", build_dir=build,
                      test_dir=folder, seed=1, log_file=folder / "cases.log",
                      results_xml=str(folder / "results.xml"),
                      extra_env={"LOGIC_RESULTS": str(results),
                                 "PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT)])})
    return read_results(results, Path(xml))


def read_results(results, xml):
    """Case records, and the names of cocotb tests that failed outside their checks."""
    if not results.exists():
        raise BenchError(f"the cases wrote no results ({results})")
    records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    if not records:
        raise BenchError("no case ran to its end")
    if not xml.exists():
        raise BenchError(f"cocotb wrote no {xml.name}")
    text = xml.read_text()
    tests = re.findall(r"<testcase\b[^>]*\bname=\"([^\"]+)\"", text)
    crashed = re.findall(r"<testcase\b[^>]*\bname=\"([^\"]+)\"[^>]*>\s*<failure", text)
    if not tests:
        raise BenchError(f"{xml.name} lists no test")
    if len(tests) != len(records) + len(crashed):
        raise BenchError(f"{len(tests)} tests ran, but {len(records)} ended and {len(crashed)} crashed")
    return records, crashed


def run_reset(folder):
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise BenchError(f"not on PATH: {', '.join(missing)}")
    image = folder / "reset_tb.vvp"
    sources = icarus.sources(folder / "reset") + [HERE / "reset_tb.sv"]
    build = subprocess.run([tools["iverilog"], "-g2012", "-s", "reset_tb", "-o", str(image),
                            *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run([tools["vvp"], "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    return reset_unknowns(run.stdout, run.returncode)


def reset_unknowns(text, status=0):
    if status != 0:
        raise BenchError(f"the reset test exited with {status}")
    found = RESET_LINE.findall(text)
    if len(found) != 1:
        raise BenchError("the reset test printed no single reset_unknowns line")
    return int(found[0])


def summary(records, crashed):
    """Printed lines and the figures: failed checks, ended cases, listed misses."""
    lines = []
    failures = 0
    listed = 0
    for entry in records:
        miss = entry["case"] in LISTED_MISSES or entry["case"].split("/")[0] in LISTED_MISSES
        verdict = "pass" if entry["failures"] == 0 else ("listed miss" if miss else "FAIL")
        lines.append(f"case {entry['case']}: {verdict}, {entry['checks']} checks, "
                     f"{entry['failures']} failed {json.dumps(entry['figures'])}")
        lines += [f"    {note}" for note in entry["notes"]]
        if miss:
            listed += entry["failures"]
        else:
            failures += entry["failures"]
    for name in crashed:
        lines.append(f"case {name}: crashed before its end")
        failures += 1
    return lines, failures, len(records), listed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    try:
        records, crashed = run_cases(folder)
        unknowns = run_reset(folder)
    except BenchError as error:
        print(f"logic testbench failed: {error}", file=sys.stderr)
        return 1
    lines, failures, cases, listed = summary(records, crashed)
    print("\n".join(lines))
    print(f"failed checks of listed misses: {listed}")
    children = os.times()
    used = time.process_time() - started + children.children_user + children.children_system
    print(f"cpu time: {used:.1f} s")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
