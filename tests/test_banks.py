import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NODES = ("a_p", "a_n", "b_p", "b_n")


def instances(name):
    """Name, nodes and parameters of every device line of analog/NAME.sp."""
    found = {}
    for line in (ROOT / "analog" / f"{name}.sp").read_text().splitlines():
        if not line.startswith("x"):
            continue
        fields = line.split()
        parameters = dict(field.split("=") for field in fields if "=" in field)
        found[fields[0]] = ([field for field in fields[1:] if "=" not in field], parameters)
    return found


def copies(parameters):
    count = int(parameters.get("m", 1))
    assert int(parameters.get("mult", 1)) == count, "mult must follow m, so the mismatch is that of the copies"
    return count


def plate(parameters):
    return float(parameters["w"]), float(parameters["l"])


@pytest.mark.parametrize("node", NODES)
def test_coarse_bits_are_binary_copies_of_one_unit(node):
    devices = instances("coarse_bank")
    plates = {bit: devices[f"xc_{node}_{bit}"][1] for bit in range(5)}
    switches = {bit: devices[f"xs_{node}_{bit}"][1] for bit in range(5)}
    # bits 1 to 4 are copies of one unit, bit 0 one plate of half its area
    assert len({plate(plates[bit]) for bit in range(1, 5)}) == 1
    for bit in range(1, 5):
        assert copies(plates[bit]) == 1 << (bit - 1)
    unit = (plate(plates[1])[0] + 0.15) ** 2
    half = (plate(plates[0])[0] + 0.15) ** 2
    assert copies(plates[0]) == 1 and half / unit == pytest.approx(0.5, abs=0.02)
    assert len({parameters["w"] for parameters in switches.values()}) == 1
    restores = {bit: devices[f"xr_{node}_{bit}"][1] for bit in range(5)}
    assert len({parameters["w"] for parameters in restores.values()}) == 1
    for bit in range(5):
        assert copies(switches[bit]) == 1 << bit
        # a restore finger a plate, so each carry loses as many as it gains
        assert copies(restores[bit]) == copies(plates[bit])
    for bit in range(1, 5):
        assert copies(restores[bit]) == sum(copies(restores[lower]) for lower in range(bit))


@pytest.mark.parametrize("node", NODES)
def test_fine_bits_are_binary_copies_of_the_unit_over_the_sub_unit_bits(node):
    devices = instances("fine_bank")
    units = {bit: devices[f"xu_{node}_{bit}"][1] for bit in range(8)}
    assert len({plate(parameters) for parameters in units.values()}) == 1
    full = [bit for bit in range(8) if f"xr_{node}_{bit}" in devices]
    sub = [bit for bit in range(8) if bit not in full]
    assert full == list(range(len(sub), 8))
    for bit in full:
        assert copies(units[bit]) == 1 << (bit - len(sub))
        assert copies(devices[f"xs_{node}_{bit}"][1]) == 1 << (bit - len(sub))
        assert devices[f"xd_{node}_{bit}"][1] == devices[f"xd_{node}_{full[0]}"][1]
    # a sub-unit bit is one unit over a shunt of more units the lower it sits
    shunt = {}
    for bit in sub:
        assert copies(units[bit]) == 1
        shunt[bit] = sum(float(parameters["w"]) * float(parameters["l"]) * copies(parameters)
                         for name, (_, parameters) in devices.items() if re.fullmatch(rf"xus\d*_{node}_{bit}", name))
    assert all(shunt[bit] > shunt[bit + 1] for bit in sub[:-1])


def test_the_restore_partner_is_open_at_its_source():
    for bank in ("fine_bank",):
        devices = instances(bank)
        partners = {name: nodes for name, (nodes, _) in devices.items() if name.startswith("xd_")}
        assert partners
        for name, nodes in partners.items():
            source = nodes[2]
            users = [other for other, (other_nodes, _) in devices.items() if source in other_nodes]
            assert users == [name], f"{bank}: {source} must connect to {name} alone"
