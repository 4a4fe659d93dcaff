import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

from dac import deck, linearity  # noqa: E402


def test_an_ideal_ramp_has_no_dnl():
    lsb, dnl, rising = linearity(0.1 + 0.006 * np.arange(128))
    assert lsb == pytest.approx(0.006)
    assert np.allclose(dnl, 0.0, atol=1e-9)
    assert rising


def test_a_doubled_step_reads_plus_one_and_the_next_steps_shrink():
    volts = 0.006 * np.arange(17, dtype=float)
    volts[9:] += 0.006
    lsb, dnl, rising = linearity(volts)
    assert lsb == pytest.approx(0.006 * 17 / 16)
    assert dnl[8] == pytest.approx(2 * 16 / 17 - 1)
    assert dnl[8] > 0.8 and dnl[0] < 0
    assert rising


def test_a_reversed_step_is_not_monotonic():
    volts = 0.006 * np.arange(16, dtype=float)
    volts[[6, 7]] = volts[[7, 6]]
    _, dnl, rising = linearity(volts)
    assert not rising
    assert dnl.min() < -1.5


def test_a_falling_output_or_garbled_input_fails():
    with pytest.raises(ValueError):
        linearity(0.006 * np.arange(16)[::-1])
    with pytest.raises(ValueError):
        linearity([0.1, float("nan"), 0.2])
    with pytest.raises(ValueError):
        linearity([0.1, 0.2])
    with pytest.raises(ValueError):
        linearity(np.ones((4, 4)))


def results(skip=(), extra=()):
    from dac import CODES
    lines = []
    for code in range(CODES):
        if code in skip:
            continue
        lines.append(f"code {code} {0.1 + 0.006 * code:.6f} -7.09014E-05")
        lines.append(f"loaded {code} {0.1 + 0.006 * code + 0.001:.6f}")
    return "\n".join(lines + list(extra)) + "\n"


def test_parse_reads_every_code():
    from dac import parse
    table = parse(results())
    assert table[5]["volts"] == pytest.approx(0.13)
    assert table[5]["current"] == pytest.approx(7.09014e-05)
    assert table[5]["loaded"] == pytest.approx(0.131)
    assert table[127]["volts"] > table[0]["volts"]


def test_parse_refuses_a_missing_code():
    from dac import parse
    import spice
    with pytest.raises(spice.SpiceError):
        parse(results(skip=(40,)))


def test_parse_refuses_a_garbled_or_repeated_line():
    from dac import parse
    import spice
    with pytest.raises(spice.SpiceError):
        parse(results(extra=("loaNote: Starting dynamic gmin stepping",)))
    with pytest.raises(spice.SpiceError):
        parse(results(extra=("code 7 0.2 -1e-5",)))


def test_the_deck_sends_every_result_to_the_results_file():
    from dac import CODES, RESULTS, deck
    text = deck(".include cells.spice", 1.8, 1.75, "dac")
    echoes = [line for line in text.splitlines() if line.startswith("echo code") or line.startswith("echo loaded")]
    assert len(echoes) == 2 * CODES
    assert all(line.endswith(f">> {RESULTS}") for line in echoes)


def test_deck_drives_every_code_bit_from_a_cell_on_vdd():
    lines = deck(".include h.spice", 1.8, 1.75, "dac").splitlines()
    for bit in range(7):
        assert f"vd{bit} d{bit}_b 0 dc 1.8" in lines
        assert f"xdrive_d{bit} d{bit}_b 0 0 vdd vdd d{bit} sky130_fd_sc_hd__inv_1" in lines
    assert not [line for line in lines if line.startswith("v") and line.split()[1] in {f"d{bit}" for bit in range(7)}]
    # code 5 (0000101): inputs inverted
    start = lines.index("echo loaded 4 $&v(vg) >> dac_results.txt")
    assert lines[start + 1:start + 8] == ["alter vd0 = 0", "alter vd1 = 1.8", "alter vd2 = 0", "alter vd3 = 1.8",
                                          "alter vd4 = 1.8", "alter vd5 = 1.8", "alter vd6 = 1.8"]
