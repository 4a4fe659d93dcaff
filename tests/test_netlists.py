import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402

BLOCKS = sorted((ROOT / "analog").glob("*.sp"))
GROUNDS = {"0", "gnd", "gnd!", "vss!"}


def body(path):
    """Device lines of the one subcircuit in PATH, continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuit(path):
    lines = body(path)
    starts = [line for line in lines if line.lower().startswith(".subckt")]
    if len(starts) != 1 or not lines[-1].lower().startswith(".ends"):
        raise ValueError(f"{path.name} does not hold exactly one subcircuit")
    name, *ports = starts[0].split()[1:]
    return name, ports, lines[1:-1]


def nodes(line):
    """Nodes of one device line, without the model name and parameters."""
    fields = [field for field in line.split() if "=" not in field]
    return fields[1:-1]


def devices(path, names):
    _, _, lines = subcircuit(path)
    return {line.split()[0]: line.split()[1:] for line in lines if line.split()[0] in names}


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.stem)
def test_every_block_is_one_subcircuit_named_as_its_file(path):
    name, ports, _ = subcircuit(path)
    assert name == path.stem
    assert len(ports) == len(set(ports))


@pytest.mark.parametrize("path", BLOCKS, ids=lambda path: path.stem)
def test_no_block_returns_to_a_global_ground(path):
    _, ports, lines = subcircuit(path)
    assert "vss" in ports
    for line in lines:
        assert not GROUNDS & {node.lower() for node in nodes(line)}, line


def test_the_ground_check_catches_node_0():
    assert GROUNDS & set(nodes("xs0n s0_b s0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"))
    assert not GROUNDS & set(nodes("xs0n s0_b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"))


def test_ring_load_copies_the_first_two_stages_of_outbuf():
    names = ["xmp1", "xmn1", "xmp2", "xmn2"]
    load = devices(ROOT / "analog" / "ring_load.sp", names)
    buffer = devices(ROOT / "analog" / "outbuf.sp", names)
    assert set(load) == set(names)
    for name in names:
        assert load[name] == buffer[name]


def test_every_ring_node_carries_the_same_load_in_the_chain():
    lines = decks.dco_chain()
    loads = {}
    for line in lines:
        match = re.match(r"x\w+ vdd 0 (a_p|a_n|b_p|b_n) (\w+ )?(outbuf|ring_load)$", line)
        if match:
            loads[match.group(1)] = match.group(3)
    assert loads == {"a_p": "outbuf", "a_n": "ring_load", "b_p": "ring_load", "b_n": "ring_load"}
