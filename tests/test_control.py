import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import control  # noqa: E402
from model.bbpd import Detector  # noqa: E402
from model.control import (ACQUIRE, COMMAND, COMMAND_PRESET, Control, HOLD, MID, PRESET_CODES,  # noqa: E402
                           PRESET_FINE, RATIO, SEARCH, STATUS, STATUS_N_ERROR, TRACK)
from model.dco import Dco  # noqa: E402
from model.plant import Plant  # noqa: E402

UNIFORM = [4] * 32


def run(control_logic, cycles, count_of=lambda k: k, bb_of=lambda k: k % 2):
    outputs = None
    for k in range(cycles):
        outputs = control_logic.cycle(bb_of(k), count_of(k))
    return outputs


# gain table

def test_gain_table_reads_the_rtl_package():
    units = control.read_gain_table()
    assert len(units) == 32 and all(0 <= unit <= 7 for unit in units)


def test_gain_table_entry_order(tmp_path):
    entries = ", ".join(f"3'd{index % 8}" for index in range(32))
    path = tmp_path / "gain_table.sv"
    path.write_text(f"package gain_table;\n localparam logic [2:0] UNITS [32] = '{{{entries}}};\nendpackage\n")
    units = control.read_gain_table(path)
    assert units[0] == 0 and units[7] == 7 and units[9] == 1


@pytest.mark.parametrize("text", [
    "",
    "package gain_table; endpackage",
    "localparam logic [2:0] UNITS [32] = '{" + ", ".join(["3'd4"] * 31) + "};",
    "localparam logic [2:0] UNITS [32] = '{" + ", ".join(["3'd4"] * 31 + ["3'd9"]) + "};",
    "localparam logic [2:0] UNITS [32] = '{" + ", ".join(["3'd4"] * 31 + ["x"]) + "};",
])
def test_gain_table_rejects_garbled(tmp_path, text):
    path = tmp_path / "gain_table.sv"
    path.write_text(text)
    with pytest.raises(ValueError):
        control.read_gain_table(path)


def test_gain_table_missing_file(tmp_path):
    with pytest.raises(OSError):
        control.read_gain_table(tmp_path / "none.sv")


# registers

def test_reset_outputs():
    outputs = Control(units=UNIFORM).outputs()
    assert (outputs.en, outputs.coarse, outputs.fine, outputs.prop, outputs.rail_step) == (0, 16, 128, 0, 1)
    assert outputs.ratio == 4 and outputs.dac == 64 and outputs.lock == 0


@pytest.mark.parametrize("refused", [8, 11, 16, 0xFFFF])
def test_ratio_outside_12_to_15_is_refused(refused):
    logic = Control(units=UNIFORM)
    run(logic, 30)
    logic.write(RATIO, refused)
    outputs = logic.cycle(0, 30)
    assert outputs.status & STATUS_N_ERROR and outputs.ratio == 4
    assert logic.read(RATIO) == 12 and not logic.state.restart
    logic.write(STATUS, STATUS_N_ERROR)
    assert not logic.cycle(0, 31).status & STATUS_N_ERROR


def test_ratio_write_restarts_the_search():
    logic = Control(units=UNIFORM)
    run(logic, 30)
    logic.write(RATIO, 15)
    logic.cycle(0, 30)
    outputs = logic.cycle(0, 31)
    assert outputs.ratio == 7 and logic.state.mode == SEARCH and logic.state.search_count == 0


def test_constructor_rejects_bad_ratio_and_table():
    with pytest.raises(ValueError):
        Control(registers={RATIO: 16}, units=UNIFORM)
    with pytest.raises(ValueError):
        Control(units=[4] * 31)
    with pytest.raises(ValueError):
        Control(units=[8] * 32)


# band search

@pytest.mark.parametrize("faster, band", [(True, 31), (False, 0)])
def test_search_direction(faster, band):
    """More divider cycles than reference cycles keeps every bit (more capacitance)."""
    logic = Control(units=UNIFORM)
    counts = [0]
    for k in range(24 + 5 * 132 + 2):
        counts.append(counts[-1] + (2 if faster and k % 2 else 1) - (1 if not faster and k % 3 == 0 else 0))
    outputs = run(logic, len(counts) - 1, count_of=lambda k: counts[k])
    assert logic.state.band == band and logic.state.mode == ACQUIRE and outputs.coarse == band


def test_search_finds_a_middle_band():
    """The DCO runs fast up to band 11 and on target above it, so 11 is the last fast band."""
    logic = Control(units=UNIFORM)
    count = 0
    for _ in range(24 + 5 * 132 + 2):
        code = logic.outputs().coarse
        logic.cycle(0, count)
        count += 2 if code <= 11 and logic.state.mode == SEARCH else 1
    assert logic.state.band == 11


# preset start and lock windows

def preset(logic, band=16, fine=128, units=4):
    for address, value in ((PRESET_CODES, (64 << 8) | (units << 5) | band), (PRESET_FINE, fine << 8),
                           (COMMAND, COMMAND_PRESET)):
        logic.write(address, value)
        logic.cycle(0, 0)


def test_preset_start_and_three_windows():
    logic = Control(units=UNIFORM)
    preset(logic, band=9, fine=100)
    logic.cycle(0, 1)
    assert logic.state.mode == TRACK and logic.outputs().coarse == 9 and logic.outputs().prop == 4
    assert logic.dlf.accumulator == 100 << 12
    lock_at = None
    for k in range(2, 400):
        if logic.cycle(k % 2, k).lock and lock_at is None:
            lock_at = k
    assert lock_at == 1 + 3 * 64


def test_slip_drops_lock_into_the_gears():
    logic = Control(units=UNIFORM)
    preset(logic)
    for k in range(1, 300):
        logic.cycle(k % 2, k)
    assert logic.outputs().lock
    logic.cycle(0, 301)
    logic.cycle(1, 302)
    logic.cycle(0, 303)
    assert not logic.outputs().lock and logic.state.mode == ACQUIRE and logic.state.band == 16


def test_pinned_accumulator_never_wraps():
    logic = Control(units=UNIFORM)
    preset(logic, band=31, fine=250)
    for k in range(1, 900):
        outputs = logic.cycle(0, k)
        if logic.dlf.accumulator == control.TOP:
            assert outputs.fine >= 128
    assert logic.state.mode == HOLD and logic.outputs().status & 2


# closed loop around the model's plant

def closed_loop(corner, n, cycles=2000, seed=1):
    dco = Dco.from_file(ROOT / "tests" / "cases" / f"dco_{corner}.toml")
    plant = Plant(dco, Detector(0.0, 2e-12, seed), ratio=n)
    rng = random.Random(seed)
    logic = Control(registers={RATIO: n}, units=UNIFORM)
    bb = count = 0
    lock_at = None
    for k in range(cycles):
        outputs = logic.cycle(bb, count)
        lock_at = (lock_at if lock_at is not None else k) if outputs.lock else None
        result = plant.cycle(outputs, dco_noise=(rng.gauss(0, 1e-12), rng.gauss(0, 1e-12)))
        bb, count = result.bb, result.count
    return lock_at, logic


@pytest.mark.parametrize("corner, n", [("tt", 14), ("ss", 12), ("ff", 15)])
def test_lock_within_40_us(corner, n):
    lock_at, logic = closed_loop(corner, n)
    assert lock_at is not None and lock_at <= 1920
    assert logic.state.mode == TRACK and not logic.state.band_fail


def test_accumulator_starts_at_mid():
    assert Control(units=UNIFORM).dlf.accumulator == MID


# gears, trim registers

def test_gear_gains_fall_by_four_in_fine_codes():
    settings = control.RESET_VALUES[control.GEAR_SETTINGS]
    gains = [control.gear_gains(settings, gear) for gear in range(4)]
    assert gains == [(64, 20480), (16, 5120), (4, 1280), (1, 320)]
    # the integral step of gear 0 is five fine codes a cycle
    assert gains[0][1] == 5 << control.FRACTION_BITS
    assert control.gear_gains((63 << 10) | (1 << 8) | 200, 3) == (25, (63 << 9) >> 3)


def test_gear_gains_do_not_follow_the_units():
    steps = []
    for units in (1, 7):
        logic = Control(units=[units] * 32)
        run(logic, 24 + 5 * 132 + 1)
        assert logic.state.mode == ACQUIRE and logic.state.gear == 0
        before = logic.dlf.accumulator
        logic.cycle(0, 24 + 5 * 132 + 1)
        steps.append(logic.dlf.accumulator - before)
    assert steps == [20480, 20480]


def test_trim_codes_survive_rst_n_but_not_power_on():
    logic = Control(units=UNIFORM)
    logic.write(control.TRIM_12 + 1, 33)
    logic.cycle(0, 0)
    assert logic.read(control.TRIM_12 + 1) == 33
    logic.reset()
    assert logic.read(control.TRIM_12 + 1) == 33 and logic.read(RATIO) == 12
    assert Control(units=UNIFORM).read(control.TRIM_12 + 1) == 64


def test_trim_write_restarts_only_for_the_programmed_ratio():
    logic = Control(units=UNIFORM)
    run(logic, 100)
    logic.write(control.TRIM_12 + 1, 40)
    logic.cycle(0, 100)
    assert not logic.state.restart
    logic.write(control.TRIM_12, 50)
    logic.cycle(0, 101)
    assert logic.state.restart
    outputs = logic.cycle(0, 102)
    assert logic.state.mode == SEARCH and logic.state.search_count == 0 and outputs.dac == 50


def locked_at_mid(slew_term=True):
    logic = Control(units=UNIFORM, slew_term=slew_term)
    preset(logic)
    count = 1
    for k in range(1, 300):
        logic.cycle(k % 2, count)
        count += 1
    assert logic.outputs().lock
    return logic, count


def fine_offsets(logic, count, bits):
    """Fine code less the accumulator's MSBs and carry-free code, cycle by cycle."""
    offsets = []
    for bit in bits:
        base = logic.dlf.accumulator >> control.FRACTION_BITS
        fine = logic.cycle(bit, count).fine
        offsets.append(fine - base)
        count += 1
    return offsets, count


def test_long_run_in_lock_adds_a_digital_term_until_it_ends():
    logic, count = locked_at_mid()
    run = control.RUN_LIMIT_LOCKED + 6
    offsets, count = fine_offsets(logic, count, [0] + [1] * run + [0])
    # bb high asks for a faster DCO, a lower code; the modulator's carry adds at most one
    limit = control.RUN_LIMIT_LOCKED
    assert all(0 <= offset <= 1 for offset in offsets[:limit])
    assert all(-control.RUN_KP_LOCKED <= offset <= 1 - control.RUN_KP_LOCKED for offset in offsets[limit:run + 1])
    assert 0 <= offsets[run + 1] <= 1


def test_in_lock_a_run_as_long_as_a_walk_gives_gets_no_term():
    logic, count = locked_at_mid()
    offsets, count = fine_offsets(logic, count, [0] + [1] * (control.RUN_LIMIT_LOCKED - 1) + [0])
    assert all(0 <= offset <= 1 for offset in offsets)
    assert logic.outputs().lock


def test_comparison_twin_without_the_term_adds_none():
    logic, count = locked_at_mid(slew_term=False)
    offsets, _ = fine_offsets(logic, count, [0] + [1] * 40 + [0])
    assert all(0 <= offset <= 1 for offset in offsets)
    assert not logic.state.boosting


def test_digital_term_rests_after_a_run():
    logic = Control(units=UNIFORM)
    preset(logic)
    _, count = fine_offsets(logic, 1, [0] + [1] * 40 + [0])
    assert not logic.outputs().lock
    # a second long run inside the rest gets no term, one after it does
    offsets, count = fine_offsets(logic, count, [0] * (control.RUN_REST - 2))
    assert all(0 <= offset <= 1 for offset in offsets)
    offsets, count = fine_offsets(logic, count, [0] * 40)
    assert any(offset >= logic.state.units for offset in offsets)
    assert not logic.outputs().lock


def test_digital_term_in_tracking_before_lock():
    logic = Control(units=UNIFORM)
    preset(logic)
    offsets, _ = fine_offsets(logic, 1, [0] + [1] * 40 + [0])
    assert not logic.outputs().lock and logic.state.mode == TRACK
    limit = control.RUN_LIMIT
    assert all(0 <= offset <= 1 for offset in offsets[:limit])
    units = logic.state.units
    assert all(-units <= offset <= 1 - units for offset in offsets[limit:41])


@pytest.mark.parametrize("units", [2, 5])
def test_digital_term_before_lock_follows_the_units(units):
    logic = Control(units=UNIFORM)
    preset(logic, units=units)
    offsets, _ = fine_offsets(logic, 1, [0] + [1] * 40 + [0])
    assert logic.state.units == units and not logic.outputs().lock
    terms = offsets[control.RUN_LIMIT:41]
    assert min(terms) in (-units, 1 - units) and max(terms) <= 1 - units


def test_no_digital_term_in_the_gears():
    logic, count = locked_at_mid()
    for bit in (0, 1, 0):
        count += 1
        logic.cycle(bit, count)
    assert logic.state.mode == ACQUIRE
    boosted = []
    for bit in [1] * 60:
        count += 1
        logic.cycle(bit, count)
        boosted.append(logic.state.boosting)
    assert logic.state.mode == ACQUIRE and not any(boosted)


@pytest.mark.parametrize("balance, clean", [(24, True), (-24, True), (26, False), (-26, False)])
def test_lock_window_balance_limit(balance, clean):
    """A second window with this bb sum, among windows that alternate."""
    logic = Control(units=UNIFORM)
    preset(logic)
    first = 80 + (balance < 0)
    changed = range(first, first + abs(balance), 2)
    lock_at = None
    for k in range(1, 400):
        bit = k % 2
        if k in changed:
            bit = int(balance > 0)
        if logic.cycle(bit, k).lock and lock_at is None:
            lock_at = k
    assert lock_at == 1 + (3 if clean else 5) * 64


def test_writes_in_reset_take_only_the_trims():
    logic = Control()
    logic.write_in_reset(control.TRIM_12 + 2, 0x1F5)
    logic.write_in_reset(control.GEAR_SETTINGS, 0x1234)
    assert logic.read(control.TRIM_12 + 2) == 0x75
    assert logic.read(control.GEAR_SETTINGS) == Control().read(control.GEAR_SETTINGS)
    logic.reset()
    assert logic.read(control.TRIM_12 + 2) == 0x75
    with pytest.raises(ValueError):
        logic.write_in_reset(16, 1)


def lock_cycle_with(bits):
    """First cycle with lock, after a preset start, for bb that alternates but where BITS says."""
    logic = Control(units=UNIFORM)
    preset(logic)
    for k in range(1, 500):
        if logic.cycle(bits.get(k, k % 2), k).lock:
            return k
    return None


@pytest.mark.parametrize("length, clean", [(35, True), (36, False)])
def test_lock_window_with_the_term_on_for_more_than_four_cycles(length, clean):
    # the second window runs from cycle 66 to 129; its run of zeros from cycle 68 fires the
    # term at its 32nd decision, and ones then bring the window's sum back within the limit
    bits = {k: 0 for k in range(68, 68 + length)} | {k: 1 for k in range(68 + length, 128)}
    assert sum(2 * bits.get(k, k % 2) - 1 for k in range(66, 130)) == 60 - 2 * length
    assert lock_cycle_with(bits) == 1 + (3 if clean else 5) * 64


@pytest.mark.parametrize("start, clean", [(70, True), (68, False)])
def test_lock_window_that_a_run_of_64_reaches(start, clean):
    # a run of zeros to cycle 131 ends two cycles into the third window, whose sum stays
    # small and which has the term on in only those two cycles; a run of 64 leaves it unclean
    bits = {k: 0 for k in range(start, 132)} | {132: 1}
    assert sum(2 * bits.get(k, k % 2) - 1 for k in range(130, 194)) == 0
    assert lock_cycle_with(bits) == 1 + (5 if clean else 6) * 64
