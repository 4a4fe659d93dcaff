"""Running ngspice decks from the testbench scripts."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.()\[\]]*)\s*=\s*({NUMBER})\s*$")

# ngspice prints these for a deck it could not run as written
FATAL = (
    "error:",
    "error on line",
    "fatal",
    "could not find a valid modelname",
    "unknown subckt",
    "no such vector",
    "timestep too small",
    "simulation(s) aborted",
    "doanalyses: ",
    "unable to open input file",
    "mismatched xspice/co-simulator",
)


class SpiceError(RuntimeError):
    pass


def env_path(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set; run this script through signoff")
    path = Path(value)
    if not path.exists():
        raise SpiceError(f"{name} names {path}, which does not exist")
    return path


def corner():
    """The corner's header, cell netlist and run folder, as signoff sets them."""
    return env_path("SIGNOFF_HEADER"), env_path("SIGNOFF_NETLIST"), env_path("SIGNOFF_DIR")


def include_lines(header, netlist, extra=()):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in extra]
    return "\n".join(lines)


def run(deck, name, folder):
    """Write DECK to FOLDER/NAME.sp, run ngspice in batch mode and return its log.

    Any error line, a non-zero exit or a missing 'done' marker raises SpiceError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    status, text = batch(path)

    # Under the sign-off tool's ngspice set-up one ring start stopped on a time
    # step too small at a restore switch's body node, and ran through with gmin
    # at 1e-11 S (100 Gohm across each junction, pA against the ring's uA), so
    # such a stop gets one more run with it, and both logs are kept.
    if "timestep too small" in text.lower():
        failed = folder / f"{name}.failed.log"
        failed.write_text(text)
        print(f"ngspice stopped on a time-step failure in {path}; it runs again with gmin=1e-11 "
              f"(first log in {failed})", file=sys.stderr)
        path.write_text(with_gmin(deck))
        status, text = batch(path)

    lowered = without_pauses(text).lower()
    bad = [marker for marker in FATAL if marker in lowered]
    if status != 0 or bad:
        tail = "\n".join(text.splitlines()[-25:])
        raise SpiceError(f"ngspice failed on {path} (exit {status}, {bad}):\n{tail}")
    if "cuave_done" not in text:
        raise SpiceError(f"ngspice stopped before the end of {path}")
    return text


def without_pauses(text):
    """TEXT without the report that follows each stop condition the deck set itself.

    ngspice reports such a pause through doAnalyses, at times with the
    message of an earlier step that it recovered from, so that line says
    nothing about the run. A failure after the pause still shows in its own
    lines.
    """
    kept = []
    paused = False
    for line in text.splitlines():
        if paused and line.lower().startswith("doanalyses:"):
            paused = False
            continue
        paused = "condition met: stop" in line.lower()
        kept.append(line)
    return "\n".join(kept)


def with_gmin(deck):
    """DECK with gmin=1e-11 ahead of its control block, or of its end."""
    lines = deck.splitlines()
    marks = [index for index, line in enumerate(lines) if line.strip().lower() in (".control", ".end")]
    if not marks:
        raise SpiceError("the deck has neither .control nor .end")
    lines.insert(marks[0], ".option gmin=1e-11")
    return "\n".join(lines) + "\n"


def cpu_seconds():
    """User and system time of this process and every child it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def batch(path):
    """Exit status and log of one batch run of the deck at PATH, in its folder.

    The run's CPU time is added as a row of spice_cpu.csv in the folder.
    """
    log_path = path.with_suffix(".log")
    before = children_seconds()
    with open(log_path, "w") as log:
        status = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=path.parent,
            stdout=log,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        ).returncode
    seconds = children_seconds() - before
    table = path.parent / "spice_cpu.csv"
    with open(table, "a") as handle:
        if handle.tell() == 0:
            handle.write("deck,cpu_s\n")
        handle.write(f"{path.stem},{seconds:.1f}\n")
    return status, log_path.read_text(errors="replace")


def transient(name, vectors, step, stop):
    """Control lines of a transient at a largest step STEP that keeps and writes only VECTORS to NAME.txt."""
    if not vectors:
        raise ValueError("a transient with nothing to write")
    listed = " ".join(vectors)
    return ["set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"save {listed}",
            f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata {name}.txt {listed}"]


def control(body):
    """A control block that runs single-threaded and marks its own end."""
    return "\n".join([".control", "set num_threads=1", body.strip(), "echo cuave_done", ".endc"])


def printed(log):
    """Every 'name = number' line of an ngspice log, last value of each name."""
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_wrdata(path):
    """Columns of a file written by 'wrdata' with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise SpiceError(f"{path} has no header line")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SpiceError(f"{path} has {data.shape} values for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}
