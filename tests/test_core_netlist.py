import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# the kit's res_high_po generator: least length and the widths its model is fitted at
LEAST_LENGTH = 0.5
MODELLED_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def resistors(text):
    """Width and length of every res_high_po line, which must give both."""
    found = {}
    for line in text.splitlines():
        if line.startswith("*") or "sky130_fd_pr__res_high_po " not in line + " ":
            continue
        sizes = dict(re.findall(r"\b(w|l)=([0-9.]+)\b", line))
        if set(sizes) != {"w", "l"}:
            raise ValueError(f"no width or length: {line}")
        found[line.split()[0]] = (float(sizes["w"]), float(sizes["l"]))
    return found


def misfits(text):
    return sorted(name for name, (width, length) in resistors(text).items()
                  if length < LEAST_LENGTH or width not in MODELLED_WIDTHS)


@pytest.mark.parametrize("block", ["dco_core", "trim_dac"])
def test_every_high_po_resistor_can_be_drawn_at_a_modelled_width(block):
    found = resistors((ROOT / "analog" / f"{block}.sp").read_text())
    assert found
    assert misfits((ROOT / "analog" / f"{block}.sp").read_text()) == []


def test_the_size_check_catches_a_short_or_unmodelled_resistor_and_refuses_a_bare_one():
    text = ("xa a b vss sky130_fd_pr__res_high_po w=5.73 l=0.2\n"
            "xb a b vss sky130_fd_pr__res_high_po w=5.73 l=0.5\n"
            "xc a b vss sky130_fd_pr__res_high_po w=3 l=2\n")
    assert misfits(text) == ["xa", "xc"]
    with pytest.raises(ValueError):
        resistors("xd a b vss sky130_fd_pr__res_high_po w=5.73\n")
