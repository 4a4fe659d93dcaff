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


# logic drivers

CODE_INPUTS = {f"c{bit}" for bit in range(5)} | {f"f{bit}" for bit in range(8)} | {f"d{bit}" for bit in range(7)} \
    | {"s1", "s0", "p2", "p1", "p0", "pe2", "pe1", "pe0", "pb", "en"}


def terminals(line):
    """Nodes of a source, behavioural source or XSPICE line, brackets opened."""
    fields = line.replace("[", " ").replace("]", " ").split()
    if line.startswith("a"):
        return set(fields[1:-1])
    return set(fields[1:3])


def ideal_inputs(lines):
    """Code inputs of the chain that an ideal source, B source or bridge drives."""
    return {node for line in lines if line[:1].lower() in "vba" for node in terminals(line.lower()) & CODE_INPUTS}


def drivers(lines):
    """Output node and input node of every driver cell."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("xdrive_"):
            assert fields[2:6] == ["0", "0", "vdd", "vdd"] and fields[-1] == decks.DRIVER
            found[fields[6]] = fields[1]
    return found


def ties(lines):
    """Level of every input tied through a resistor."""
    found = {}
    for line in lines:
        match = re.match(r"r(\w+) (\w+) (vdd|0) (\S+)$", line)
        if match:
            assert match[1] == match[2]
            assert match[4] == (decks.HIGH_OHMS if match[3] == "vdd" else decks.LOW_OHMS)
            found[match[2]] = int(match[3] == "vdd")
    return found


def pwl_values(line):
    values = re.search(r"pwl\((.*)\)", line)[1].split()
    return [float(value) for value in values[1::2]]


def test_kit_cell_is_the_inverter_cut_from_the_kit():
    text = decks.kit_cell()
    lines = text.splitlines()
    assert lines[0] == ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
    assert lines[-1] == ".ends"
    assert sorted(line.split()[5] for line in lines[1:-1]) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    with pytest.raises(RuntimeError):
        decks.kit_cell("sky130_fd_sc_hd__inv_7")


def test_kit_cell_needs_the_kit(monkeypatch, tmp_path):
    decks.kit_cell.cache_clear()
    try:
        monkeypatch.delenv("PDK_ROOT")
        with pytest.raises(RuntimeError):
            decks.kit_cell()
        monkeypatch.setenv("PDK_ROOT", str(tmp_path))
        with pytest.raises(RuntimeError):
            decks.kit_cell()
    finally:
        decks.kit_cell.cache_clear()


def test_static_codes_tie_every_input_at_its_level():
    codes = decks.Codes(coarse=0b10110, fine=0b10100101, dac=0b0110011, step=decks.RAIL_STEP["middle"], ratio=13,
                        pb=1, prop=0b101)
    lines = decks.static_codes(codes)
    assert ties(lines) == decks.code_levels(codes)
    assert len(lines) == len(decks.code_levels(codes))
    assert not ideal_inputs(lines)


def test_enable_drives_en_from_an_inverted_release():
    lines = decks.enable()
    assert drivers(lines) == {"en": "en_b"}
    source = next(line for line in lines if line.startswith("ven "))
    assert source.split()[1:3] == ["en_b", "0"] and source.endswith("pwl(0 {vdd} 0.5n {vdd} 0.6n 0)")
    assert decks.HELD_RING in lines
    assert decks.enable(release=False) == ["ven en_b 0 dc 0", decks.driver("en")]
    assert not ideal_inputs(lines)


def test_stepped_sources_drive_the_inputs_that_switch_and_tie_the_rest():
    runs = [(decks.Codes(fine=0b00001111, pb=0), None), (decks.Codes(fine=0b00011110, pb=1), 1.7),
            (decks.Codes(fine=0b00011110, pb=0), None)]
    lines = decks.stepped_sources(runs, [10e-9, 20e-9], 1.8)
    driven = drivers(lines)
    assert set(driven) == {"f4", "f0", "pb"}
    assert not ideal_inputs(lines)
    sources = {line.split()[1]: line for line in lines if line.startswith("v")}
    # inverted levels at the driver inputs
    assert pwl_values(sources["f0_b"])[0] == 0.0 and pwl_values(sources["f0_b"])[-1] == 1.8
    assert pwl_values(sources["f4_b"])[0] == 1.8 and pwl_values(sources["f4_b"])[-1] == 0.0
    assert pwl_values(sources["pb_b"]) == [1.8, 1.8, 0.0, 0.0, 1.8]
    assert pwl_values(sources["vdd"])[-1] == 1.8
    tied = ties(lines)
    assert tied["f1"] == tied["f2"] == tied["f3"] == 1 and tied["f7"] == 0
    assert set(tied) | set(driven) == set(decks.code_levels(runs[0][0]))


def windows_decks(monkeypatch, cases, **options):
    """The decks that decks.windows writes for each list of runs, without running them."""
    import spice

    written = []

    def captured(deck, name, folder):
        written.append(deck)
        raise RuntimeError("captured")

    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(spice, "run", captured)
    for runs in cases:
        with pytest.raises(RuntimeError, match="captured"):
            decks.windows("header.spice", "cells.spice", "/tmp", runs, **options)
    return written


def test_windows_deck_has_no_ideal_source_on_a_block_input(monkeypatch):
    runs = [(decks.Codes(coarse=10, fine=0), None), (decks.Codes(coarse=10, fine=255), None),
            (decks.Codes(coarse=11, fine=0, pb=1), None)]
    lines = windows_decks(monkeypatch, [runs])[0].splitlines()
    assert decks.kit_cell().splitlines()[0] in lines
    assert set(drivers(lines)) == {"en", "pb", "c0"} | {f"f{bit}" for bit in range(8)}
    assert not ideal_inputs(lines)
    assert set(ties(lines)) | set(drivers(lines)) == CODE_INPUTS


def test_windows_deck_places_the_chain_ahead_of_every_driver(monkeypatch):
    # mismatch is drawn in instance order, so every run of a sample must meet the chain first
    cases = ([(decks.Codes(coarse=15, fine=0), None), (decks.Codes(coarse=16, fine=255), None)],
             [(decks.Codes(coarse=18, fine=0), None), (decks.Codes(coarse=19, fine=0), None)])
    written = windows_decks(monkeypatch, cases, node=("a_p", "a_n"), buffer=False)
    instances = [[line for line in deck.splitlines() if line.startswith("x")] for deck in written]
    chain = decks.dco_chain(buffer=False)
    for lines in instances:
        assert lines[:len(chain)] == chain
    assert len(instances[0]) != len(instances[1])


def test_the_source_check_catches_a_source_on_an_input():
    assert ideal_inputs(["vf3 f3 0 dc {vdd}"]) == {"f3"}
    assert ideal_inputs(["bhand_f3 f3 0 v = v(en)"]) == {"f3"}
    assert ideal_inputs(["alogic_en [logic_en] [en] code_dac"]) == {"en"}
    assert not ideal_inputs(["vf3 f3_b 0 dc {vdd}", "alogic_en [logic_en] [en_b] code_dac_b"])
