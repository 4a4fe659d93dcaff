import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.dco import Dco, TableError, interpolate, table_text  # noqa: E402
from tests.cases import dco_tables  # noqa: E402

CASES = ROOT / "tests" / "cases"


def simple_table(**changes):
    """Bands 1 % apart from 1 GHz, a linear fine span of 2 %, one unit of 1 ps."""
    fast = [1e9 / (1 + 0.01 * code) for code in range(32)]
    table = {
        "corner": "test",
        "temperature": 27.0,
        "rail": 1.75,
        "dac": 64,
        "band_fast_hz": fast,
        "band_slow_hz": [1 / (1 / value + 0.02e-9) for value in fast],
        "fine_codes": [0.0, 255.0],
        "fine_shape": [0.0, 1.0],
        "unit_period_s": [1e-9],
        "unit_step_s": [1e-12],
        "dac_codes": [0.0, 127.0],
        "dac_gain": [1.0, 1.0],
        "dac_pushing": [0.0, 0.0],
        "temperatures": [-40.0, 27.0, 125.0],
        "temperature_gain": [1.0, 1.0, 1.0],
        "rail_levels": {"0": 0.075, "1": 0.05, "3": 0.025},
        "kicks": {"pb_rise": 0.0, "pb_fall": 0.0, "fine_lsb_up": 0.0, "fine_lsb_down": 0.0,
                  "fine_all_up": 0.0, "fine_all_down": 0.0},
    }
    table.update(changes)
    return table


def test_band_ends_read_back():
    dco = Dco(simple_table())
    assert dco.frequency(0, 0) == pytest.approx(1e9, rel=1e-12)
    assert dco.frequency(0, 255) == pytest.approx(1 / 1.02e-9, rel=1e-12)
    assert dco.frequency(31, 0) == pytest.approx(1e9 / 1.31, rel=1e-12)


def test_fine_code_interpolates_the_period_along_the_shape():
    dco = Dco(simple_table(fine_codes=[0.0, 64.0, 255.0], fine_shape=[0.0, 0.5, 1.0]))
    assert dco.period(0, 64) == pytest.approx(1.01e-9, rel=1e-12)
    assert dco.period(0, 32) == pytest.approx(1.005e-9, rel=1e-12)
    assert dco.period(0, 160) == pytest.approx(1.01e-9 + 0.01e-9 * 96 / 191, rel=1e-12)


def test_units_slow_the_ring_only_with_pb_low():
    dco = Dco(simple_table())
    assert dco.period(0, 0, prop=3, pb=1) == pytest.approx(1e-9, rel=1e-12)
    assert dco.period(0, 0, prop=3, pb=0) == pytest.approx(1.003e-9, rel=1e-12)
    assert dco.period(0, 0, prop=0, pb=0) == pytest.approx(1e-9, rel=1e-12)
    # a fixed capacitance adds the same period in a slower band
    assert dco.period(20, 0, prop=1, pb=0) - dco.period(20, 0, prop=1, pb=1) == pytest.approx(1e-12, rel=1e-9)


def test_unit_step_between_and_beyond_measured_periods():
    dco = Dco(simple_table(unit_period_s=[1e-9, 2e-9], unit_step_s=[1e-12, 3e-12]))
    assert dco.unit(1.5e-9) == pytest.approx(2e-12)
    assert dco.unit(0.5e-9) == pytest.approx(1e-12)
    assert dco.unit(4e-9) == pytest.approx(3e-12)


def test_rail_moves_the_frequency_by_the_pushing_at_the_dac_code():
    dco = Dco(simple_table(dac_pushing=[0.5, -0.5]))
    assert dco.gain(dac=0, rail=1.75 * 1.01) == pytest.approx(1.005, rel=1e-9)
    assert dco.gain(dac=127, rail=1.75 * 1.01) == pytest.approx(0.995, rel=1e-9)
    assert dco.gain(dac=127, rail=1.75 * 0.99) == pytest.approx(1.005, rel=1e-9)
    assert dco.gain(dac=64, rail=1.75 * 1.01) == pytest.approx(1 + 0.01 * (0.5 - 64 / 127), rel=1e-9)


def test_dac_and_temperature_gains_are_taken_against_the_table_point():
    dco = Dco(simple_table(dac_gain=[1.1, 0.9], temperature_gain=[1.2, 1.0, 0.8]))
    assert dco.gain() == pytest.approx(1.0, rel=1e-12)
    assert dco.gain(dac=0) == pytest.approx(1.1 / (1.1 - 0.2 * 64 / 127), rel=1e-12)
    assert dco.gain(temperature=125) == pytest.approx(0.8, rel=1e-12)
    assert dco.gain(temperature=-40) == pytest.approx(1.2, rel=1e-12)
    assert dco.gain(temperature=76) == pytest.approx(0.9, rel=1e-12)


def test_rail_voltage_for_each_step():
    dco = Dco(simple_table())
    assert dco.rail_voltage(1.8, 0b00) == pytest.approx(1.725)
    assert dco.rail_voltage(1.8, 0b01) == pytest.approx(1.75)
    assert dco.rail_voltage(1.8, 0b11) == pytest.approx(1.775)
    with pytest.raises(ValueError):
        dco.rail_voltage(1.8, 0b10)


def test_kicks_by_direction_and_size_of_the_code_step():
    kicks = {"pb_rise": 1e-13, "pb_fall": -2e-13, "fine_lsb_up": 3e-14, "fine_lsb_down": -4e-14,
             "fine_all_up": 5e-14, "fine_all_down": -6e-14}
    dco = Dco(simple_table(kicks=kicks))
    assert dco.pb_kick(0, 1, 2) == pytest.approx(2e-13)
    assert dco.pb_kick(1, 0, 2) == pytest.approx(-4e-13)
    assert dco.pb_kick(1, 1, 2) == 0
    assert dco.pb_kick(0, 1, 0) == 0
    assert dco.fine_kick(128, 129) == pytest.approx(3e-14)
    assert dco.fine_kick(129, 128) == pytest.approx(-4e-14)
    assert dco.fine_kick(127, 128) == pytest.approx(5e-14)
    assert dco.fine_kick(128, 127) == pytest.approx(-6e-14)
    assert dco.fine_kick(50, 50) == 0
    # bits 0 to 4 toggle, a weight of 31 of the 255 that every bit has
    assert dco.fine_kick(15, 16) == pytest.approx(3e-14 + (5e-14 - 3e-14) * 30 / 254)
    assert dco.fine_kick(16, 15) == pytest.approx(-4e-14 + (-6e-14 + 4e-14) * 30 / 254)


def test_codes_outside_their_range_raise():
    dco = Dco(simple_table())
    for args in [(32, 0), (-1, 0), (0, 256), (0, 1.5)]:
        with pytest.raises(ValueError):
            dco.frequency(*args)
    with pytest.raises(ValueError):
        dco.frequency(0, 0, prop=8, pb=0)
    with pytest.raises(ValueError):
        dco.frequency(0, 0, dac=128)
    with pytest.raises(ValueError):
        dco.frequency(0, 0, temperature=150)


@pytest.mark.parametrize("change", [
    {"band_fast_hz": [1e9] * 31},
    {"band_slow_hz": [2e9] * 32},
    {"band_fast_hz": [float("nan")] * 32},
    {"fine_codes": [0.0, 128.0], "fine_shape": [0.0, 1.0]},
    {"fine_shape": [0.0, 0.9]},
    {"fine_codes": [0.0, 64.0, 255.0], "fine_shape": [0.0, 1.2, 1.0]},
    {"unit_step_s": [-1e-12]},
    {"dac_codes": [127.0, 0.0]},
    {"temperatures": [27.0, -40.0, 125.0]},
    {"temperature": 150.0},
    {"rail_levels": {"0": 0.075, "1": 0.05}},
    {"dac": 200},
])
def test_garbled_tables_are_refused(change):
    with pytest.raises(ValueError):
        Dco(simple_table(**change))


def test_missing_keys_are_refused():
    for key in simple_table():
        table = simple_table()
        del table[key]
        with pytest.raises(TableError):
            Dco(table)
    table = simple_table()
    del table["kicks"]["pb_fall"]
    with pytest.raises(TableError):
        Dco(table)


def test_interpolate_refuses_points_outside():
    assert interpolate(1.5, [1.0, 2.0], [10.0, 20.0], "x") == pytest.approx(15.0)
    with pytest.raises(ValueError):
        interpolate(2.5, [1.0, 2.0], [10.0, 20.0], "x")


def test_table_text_round_trips(tmp_path):
    table = simple_table()
    path = tmp_path / "table.toml"
    path.write_text(table_text(table, "test table"))
    assert path.read_text().startswith("# test table\n")
    dco = Dco.from_file(path)
    assert dco.table == table


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_synthetic_tables_are_what_their_generator_writes(corner):
    committed = (CASES / f"dco_{corner}.toml").read_text()
    expected = table_text(dco_tables.table(corner),
                          f"generated by tests/cases/dco_tables.py, synthetic {corner} table")
    assert committed == expected


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_synthetic_tables_span_the_measured_corner(corner):
    figures = dco_tables.CORNERS[corner]
    dco = Dco.from_file(CASES / f"dco_{corner}.toml")
    fast = [dco.frequency(code, 0) for code in range(32)]
    slow = [dco.frequency(code, 255) for code in range(32)]
    assert max(fast) == pytest.approx(figures["fmax"], rel=1e-9)
    assert min(slow) == pytest.approx(figures["fmin"], rel=1e-9)
    assert dco_tables.overlap_min(fast, slow) == pytest.approx(figures["overlap"], abs=0.01)
    band = next(code for code in range(32) if slow[code] < figures["step_hz"] < fast[code])
    period = dco.period(band, 128)
    step = dco.unit(period) * dco_tables.UNITS_IN_STEP / period
    assert step == pytest.approx(figures["step_ppm"] * 1e-6, rel=0.05)

